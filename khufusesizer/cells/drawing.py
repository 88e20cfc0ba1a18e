# Layout drawing

from dataclasses import dataclass

import klayout.db as db

from ..errors import InputError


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


@dataclass(frozen=True)
class Mos:
    """A MOS PCell with its active box and the x spans of its gates and Metal1 strips, in its own um."""

    cell: object
    active: object
    gates: tuple
    strips: tuple

    @property
    def lefts(self):
        return [left for left, _ in self.strips]

    @property
    def strip(self):
        return min(right - left for left, right in self.strips)


def mos(kit, layout, size, width=None, fingers=None):
    """The kit's PCell of a sized MOS, optionally drawn at another total width or finger count."""
    width = size["w_um"] if width is None else width
    fingers = size["fingers"] if fingers is None else fingers
    cell = pcell(kit, layout, kit.pcell(size["model"]),
                 {"w": microns(width), "l": microns(size["l_um"]), "ng": str(fingers), "model": size["model"]})
    active = cell.dbbox_per_layer(layout.layer(*kit.layer("Activ")))

    def spans(layer):
        return tuple(sorted({(round(shape.dbbox().left, 3), round(shape.dbbox().right, 3))
                             for shape in cell.each_shape(layout.layer(*kit.layer(layer)))}))

    return Mos(cell, active, spans("GatPoly"), spans("Metal1"))
