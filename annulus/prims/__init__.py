"""Layout primitives"""

import importlib
from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str
    module: str
    function: str
    pcell: str

    def load(self):
        return importlib.import_module(f"annulus.prims.{self.module}")

    def draw(self, layout, **params):
        return getattr(self.load(), self.function)(layout, **params)

    def pcell_params(self, **params):
        return self.load().pcell_params(**params)

    def grid(self):
        return self.load().XOR_GRID


# Device primitives compared with the SG13_dev PCells
DEVICES = {
    "npn": Device("npn", "npn", "npn", "npn13G2"),
    "nmos": Device("nmos", "mos", "nmos", "nmos"),
    "pmos": Device("pmos", "pmos", "pmos", "pmos"),
    "nmos_hv": Device("nmos_hv", "nmos_hv", "nmos_hv", "nmosHV"),
    "rppd": Device("rppd", "rppd", "rppd", "rppd"),
    "cmim": Device("cmim", "cmim", "cmim", "cmim"),
    "ptap": Device("ptap", "tap", "ptap", "ptap1"),
    "ntap": Device("ntap", "ntap", "ntap", "ntap1"),
}
