# Test layouts of the link checks

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from khufusesizer import kit as kit_data  # noqa: E402
from khufusesizer.errors import InputError  # noqa: E402


def fail(message):
    """Stop with an error; klayout exits 0 on SystemExit with a message, so give a code."""
    print(f"draw_cases: {message}", file=sys.stderr)
    sys.exit(2)


try:
    KIT = kit_data.load()
except InputError as error:
    fail(str(error))


class Drawing:
    """One layout file with one or more top cells, drawn on the kit's layers by name."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = KIT.technology
        self.cells = {}

    def device(self, name):
        """Make a kit PCell on first use, so that no unused cell becomes a top cell."""
        if name not in self.cells:
            parameters = {"w": "0.5u", "l": "5u"} if name == "rsil" else {}
            cell = self.layout.create_cell(name, KIT.pcell_library, parameters)
            if cell is None:
                fail(f"the kit has no PCell {name} (is KLAYOUT_PATH set to the kit's klayout folder?)")
            self.cells[name] = cell
        return self.cells[name]

    def top(self, name):
        return self.layout.create_cell(name)

    def place(self, top, child, x, y, rotation=0):
        top.insert(pya.DCellInstArray(child.cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))

    def box(self, top, layer, left, bottom, right, top_edge):
        top.shapes(self.layout.layer(*KIT.layer(layer))).insert(pya.DBox(left, bottom, right, top_edge))

    def write(self, path):
        self.layout.write(path)
        print(f"draw_cases: wrote {path}")


def draw_all(folder, kind, cases):
    """Write each case, a name and a function that draws it into a Drawing of the given kind, into folder."""
    if not folder:
        fail("give the output folder with klayout -zz -rd folder=PATH -r draw_cases.py")
    os.makedirs(folder, exist_ok=True)
    for name, build in cases:
        drawing = kind()
        build(drawing, name)
        drawing.write(os.path.join(folder, f"{name}.gds"))


def refused_cases(one, layer):
    """The layouts that a link check must refuse: no link at all, and two top cells."""

    def no_link(drawing, name):
        top = drawing.top(name)
        drawing.place(top, drawing.device("nmos"), 0, 0)
        drawing.box(top, layer, 0, 0, 1, 1)

    def two_tops(drawing, name):
        drawing.linked("clean")
        drawing.box(drawing.top("spare"), layer, 0, 0, 1, 1)

    one("no_link", no_link)
    one("two_tops", two_tops)
