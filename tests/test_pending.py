"""Listed misses name real test cases"""

import subprocess
import sys
from pathlib import Path

from conftest import listed_misses

ROOT = Path(__file__).resolve().parent.parent


def test_every_listed_miss_is_a_collected_test():
    print("pending: miss:tests/ rows against the collected test ids")
    result = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "tests"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    collected = {line.strip().replace(" ", "_") for line in result.stdout.splitlines() if "::" in line}
    misses = listed_misses()
    print(f"pending: {len(misses)} rows, {len(collected)} collected tests")
    stale = sorted(set(misses) - collected)
    assert not stale, f"rows name no collected test: {stale}"
