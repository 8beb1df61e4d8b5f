"""Own checks"""
