# annulus

annulus is a Python library of IHP SG13G2 layout primitives and the analog blocks built from them. Its first block is flash5, the 5-bit flash quantizer of a fifth-order delta-sigma modulator, which also serves as the decision slicer of a wireline receiver. The layouts are drawn by the project's own klayout.db code, the schematics are xschem 3.4 files, and the benches are batch ngspice decks.

## Commands

| Command | What it does |
|---|---|
| `make flash5` | installs what is missing, builds flash5 and signs it off |
| `make check` | installs, builds every layout and netlist from source, runs the XOR, the guard ring check, the shields check and the tests, runs `signoff run` on every configuration with its wall time, and prints the pending list |

The composite primitives are drawn on their own by `annulus prim`, each with a layout and a netlist:

| Command | Output |
|---|---|
| `annulus prim hbt-pair --nx 2 --ring ptap -o build/hbtpair.gds` | npn13G2 pair in a ptap guard ring |
| `annulus prim rppd-ladder --taps 32 --shield m2` | rppd string with shielded taps and end dummies, in build/rppdladder.gds |
| `annulus prim cmim-array --units 4x4 --centroid --dummies 1` | common-centroid cap_cmim array with a ring of dummies, in build/cmimarray.gds |

`.ci/run` calls `make check`. `make study` reruns the slice study of doc/flash5.md on the schematic, outside CI, and writes its results under build/study.

## Tools you need

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows |
| KLayout 0.30, xschem 3.4, ngspice 45, Magic and Netgen | drawing, netlisting, simulation and the sign-off's extraction |
| the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) | devices, models and rules |
| Python 3.11 | the package and its tests, installed into `.venv` by the Makefile |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, and the list says why.

## Layout

| Path | Contents |
|---|---|
| annulus/ | the package: tech, layout helpers, primitives, cells, checks and the command line |
| xschem/ | schematics of the cells |
| benches/ | ngspice decks |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest suites, with tests/cases for inputs the project wrote, tests/fixtures for files from elsewhere and tests/faults for planted bugs |
| doc/ | datasheets and design notes |

Everything that is built goes under build/, which git ignores.
