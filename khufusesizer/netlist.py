# Cell netlists

from pathlib import Path

from . import cells
from . import sizes as sizes_file
from .errors import InputError
from .output import write_text


def cell(name, sizes_path):
    """Return the subcircuit of one registered cell for the sizes in a sizes file."""
    module = cells.get(name, sizes_path)
    return module.netlist(sizes_file.load(sizes_path).get(name), sizes_path)


def write(sizes_path, folder):
    """Write every registered cell's netlist for a sizes file into a folder, all or none."""
    sizes_path, folder = Path(sizes_path), Path(folder)
    loaded = sizes_file.load(sizes_path)
    unknown = [name for name in loaded if name not in cells.CELLS]
    if unknown:
        raise InputError(sizes_path, f"cells.{unknown[0]} is not a registered cell")
    texts = {name: module.netlist(loaded.get(name), sizes_path) for name, module in cells.CELLS.items()}
    for name, text in texts.items():
        write_text(folder / f"{name}.spice", text)
        print(f"netlist: wrote {folder / f'{name}.spice'}")
