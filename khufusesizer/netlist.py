# Cell netlists

from pathlib import Path

from . import cells
from . import sizes as sizes_file
from .output import write_texts


def cell(name, sizes_path):
    """Return the subcircuit of one registered cell for the sizes in a sizes file."""
    module = cells.get(name, sizes_path)
    return module.netlist(sizes_file.load(sizes_path).get(name), sizes_path)


def write(sizes_path, folder):
    """Write every registered cell's netlist for a sizes file into a folder, all or none."""
    sizes_path, folder = Path(sizes_path), Path(folder)
    loaded = sizes_file.load(sizes_path)
    texts = {folder / f"{name}.spice": module.netlist(loaded[name], sizes_path) for name, module in cells.CELLS.items()}
    write_texts(texts)
    for path in texts:
        print(f"netlist: wrote {path}")
