# Cell registry

from ..errors import InputError
from . import efuse_bitcell

CELLS = {module.NAME: module for module in (efuse_bitcell,)}


def names():
    return list(CELLS)


def get(name, source="cell"):
    """The module of a registered cell."""
    if name not in CELLS:
        raise InputError(source, f"'{name}' is not a registered cell (cells: {', '.join(CELLS)})")
    return CELLS[name]


def with_links():
    """Cells that hold an rsil link, which the n-well check must pass."""
    return [name for name, module in CELLS.items() if module.links()]
