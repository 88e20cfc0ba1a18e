# GDS writer

import os
from pathlib import Path

import klayout.db as db

from . import cells
from . import kit as kit_data
from . import sizes as sizes_file
from .errors import InputError
from .output import folder_for_output


def build(cell_name, sizes_path, gds_path):
    """Draw a registered cell from a sizes file and write its GDS whole, or raise InputError and write nothing."""
    generator(cell_name)
    kit = kit_data.load()
    sizes = sizes_file.load(sizes_path)
    layout, top = draw(kit, cell_name, sizes, sizes_path)

    # Write beside the target, then move
    gds_path = Path(gds_path)
    folder_for_output(gds_path.parent)
    if gds_path.is_dir():
        raise InputError(gds_path, "is a folder, so the GDS cannot be written there")
    partial = gds_path.parent / f".partial.{gds_path.name}"
    try:
        layout.write(str(partial))
    except RuntimeError as error:
        partial.unlink(missing_ok=True)
        raise InputError(gds_path, f"cannot be written ({error})") from None
    os.replace(partial, gds_path)
    box = outline(kit, layout, top)
    print(f"layout: wrote {gds_path} ({box.width():.2f} x {box.height():.2f} um)")


def draw(kit, cell_name, sizes, source):
    """A new layout holding a registered cell drawn from loaded sizes, and its top cell."""
    module = generator(cell_name)
    layout = db.Layout()
    layout.technology_name = kit.technology
    layout.dbu = 0.001
    return layout, module.draw(kit, layout, sizes, source)


def generator(cell_name):
    """The module of a registered cell that draws a layout, or an InputError."""
    module = cells.get(cell_name, "layout")
    if not hasattr(module, "draw"):
        raise InputError("layout", f"{cell_name} has no layout generator yet")
    return module


def outline(kit, layout, top):
    """The cell's prBoundary box in um, or its bounding box when it draws none."""
    boundary = top.dbbox_per_layer(layout.layer(*kit.layer("prBoundary.boundary")))
    return top.dbbox() if boundary.empty() else boundary
