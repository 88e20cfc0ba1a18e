# Layout drawing

import os
from pathlib import Path

import klayout.db as db

from .. import kit as kit_data
from .. import sizes as sizes_file
from ..errors import InputError
from ..output import folder_for_output


def microns(value):
    return f"{value:g}u"


class Painter:
    """Draws boxes, cuts and instances into a cell in um, optionally mirrored about x = width / 2."""

    def __init__(self, kit, layout, cell, width=0.0, mirror=False):
        self.kit, self.layout, self.cell, self.width, self.mirror = kit, layout, cell, width, mirror

    def x(self, value):
        return self.width - value if self.mirror else value

    def index(self, layer):
        return self.layout.layer(*self.kit.layer(layer))

    def box(self, layer, left, bottom, right, top):
        snap = self.kit.snap
        a, b = sorted((self.x(left), self.x(right)))
        self.cell.shapes(self.index(layer)).insert(db.DBox(snap(a), snap(bottom), snap(b), snap(top)))

    def place(self, child, x, y, rotation=0):
        snap = self.kit.snap
        if self.mirror:
            transform = db.DCplxTrans(1, 180 - rotation, True, snap(self.x(x)), snap(y))
        else:
            transform = db.DCplxTrans(1, rotation, False, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(child.cell_index(), transform))

    def cuts(self, layer, left, bottom, right, top, size, space):
        """Fill a box with as many square cuts as fit, centred."""
        snap = self.kit.snap
        columns = max(1, int((right - left + space + 1e-6) // (size + space)))
        rows = max(1, int((top - bottom + space + 1e-6) // (size + space)))
        x0 = (left + right - columns * size - (columns - 1) * space) / 2
        y0 = (bottom + top - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = snap(x0 + column * (size + space)), snap(y0 + row * (size + space))
                self.box(layer, x, y, x + size, y + size)

    def via(self, number, left, bottom, right, top):
        """A via stack of Via1 or Via2 with as many cuts as the rules allow, and its two metals."""
        lower, upper, cut = f"Metal{number}", f"Metal{number + 1}", f"Via{number}"
        self.box(lower, left, bottom, right, top)
        self.box(upper, left, bottom, right, top)
        end = self.kit.rule(f"V{number}.c1")
        self.cuts(cut, left + end, bottom + end, right - end, top - end,
                  self.kit.rule(f"V{number}.a"), self.kit.rule(f"V{number}.b"))

    def label(self, metal, name, left, bottom, right, top):
        """A port pin and its text on a metal."""
        snap = self.kit.snap
        self.cell.shapes(self.index(f"{metal}.pin")).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))
        text = db.DText(name, db.DTrans(snap((left + right) / 2), snap((bottom + top) / 2)))
        self.cell.shapes(self.index(f"{metal}.text")).insert(text)


def pcell(kit, layout, name, parameters):
    cell = layout.create_cell(name, kit.pcell_library, parameters)
    if cell is None:
        raise InputError(kit.klayout_path, f"the kit library {kit.pcell_library} has no PCell {name}; "
                                           "KLAYOUT_PATH must name this folder")
    return cell


def build(cell_name, sizes_path, gds_path):
    """Draw a registered cell from a sizes file and write its GDS whole, or raise InputError and write nothing."""
    from . import get

    module = get(cell_name, "layout")
    if not hasattr(module, "draw"):
        raise InputError("layout", f"{cell_name} has no layout generator yet")
    kit = kit_data.load()
    devices = sizes_file.load(sizes_path).get(cell_name)
    layout = db.Layout()
    layout.technology_name = kit.technology
    layout.dbu = 0.001
    top = module.draw(kit, layout, devices, sizes_path)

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
    boundary = top.dbbox_per_layer(layout.layer(*kit.layer("prBoundary.boundary")))
    box = top.dbbox() if boundary.empty() else boundary
    print(f"layout: wrote {gds_path} ({box.width():.2f} x {box.height():.2f} um)")
