# Cell registry

from ..errors import InputError
from . import bl_column, efuse_bitcell, efuse_column, sa_dff

# Cells sized in the sizes file, then the column, whose name carries the specification's rows
CELLS = {module.NAME: module for module in (efuse_bitcell, bl_column, sa_dff)}


def names(rows):
    return [*CELLS, efuse_column.name(rows)]


def get(name, source="cell"):
    """The module of a registered cell, or the column of a cell name such as efuse_column_4."""
    if name in CELLS:
        return CELLS[name]
    if efuse_column.PATTERN.match(name):
        return efuse_column.column(name, source)
    raise InputError(source, f"'{name}' is not a registered cell (cells: {', '.join(CELLS)}, efuse_column_ROWS)")


def netlist(name, sizes, source):
    """The subcircuit text of a registered cell for loaded sizes."""
    module = get(name, source)
    if name in CELLS:
        return module.netlist(sizes.get(name), source)
    return module.netlist(sizes, source)


def drawn(rows):
    """Cells whose module draws a layout."""
    return [name for name in names(rows) if hasattr(get(name), "draw")]


def with_links(rows):
    """Drawn cells that hold an rsil link, which the n-well check must pass."""
    return [name for name in drawn(rows) if get(name).links()]
