"""flash5 cells"""

from pathlib import Path

from ..layout import new_layout
from . import dff
from . import ladder
from . import latch
from . import preamp
from . import slice
from . import trimreg

CELLS = {preamp.NAME: preamp.draw}
CELLS[dff.NAME] = dff.draw
CELLS[latch.NAME] = latch.draw
CELLS[trimreg.NAME] = trimreg.draw
CELLS[slice.NAME] = slice.draw
CELLS[ladder.NAME] = ladder.draw


def write(name, folder):
    if name not in CELLS:
        raise KeyError(f"no cell {name!r}; the cells are {', '.join(sorted(CELLS))}")
    layout = new_layout()
    CELLS[name](layout)
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    print(f"cells: writing {path}")
    layout.write(str(path))
    return path
