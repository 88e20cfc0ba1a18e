# Cell netlists

from pathlib import Path

from . import cells
from . import sizes as sizes_file
from .output import write_texts


def cell(name, sizes_path):
    """Return the subcircuit of one registered cell for the sizes in a sizes file."""
    cells.get(name, sizes_path)
    return cells.netlist(name, sizes_file.load(sizes_path), sizes_path)


def column(sizes, rows, source):
    """The subcircuits of every registered cell and of the column of that many rows, in one text, as signoff
    hands a netlist to a bench."""
    return "".join(cells.netlist(name, sizes, source) for name in cells.names(rows))


def write(sizes_path, folder):
    """Write every registered cell's netlist for a sizes file into a folder, all or none."""
    sizes_path, folder = Path(sizes_path), Path(folder)
    loaded, specification = sizes_file.load_with_specification(sizes_path)
    texts = {folder / f"{name}.spice": cells.netlist(name, loaded, sizes_path)
             for name in cells.names(specification.rows)}
    write_texts(texts)
    for path in texts:
        print(f"netlist: wrote {path}")
