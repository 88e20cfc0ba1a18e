# N-well check test layouts

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))))
from khufusesizer import kit as kit_data  # noqa: E402
from khufusesizer.errors import InputError  # noqa: E402

# Drawn layers
try:
    KIT = kit_data.load()
except InputError as error:
    print(f"draw_cases: {error}", file=sys.stderr)
    sys.exit(2)
NWELL, GATPOLY, CONT = KIT.layer("NWell"), KIT.layer("GatPoly"), KIT.layer("Cont")

# Island around a link at the origin, um (body 0..0.5 by 0..5)
WELL = (-1.0, -1.5, 1.5, 6.5)


def fail(message):
    """Stop with an error; klayout exits 0 on SystemExit with a message, so give a code."""
    print(f"draw_cases: {message}", file=sys.stderr)
    sys.exit(2)


def pcell(layout, name, parameters=None):
    cell = layout.create_cell(name, KIT.pcell_library, parameters or {})
    if cell is None:
        fail(f"the kit has no PCell {name} (is KLAYOUT_PATH set to the kit's klayout folder?)")
    return cell


class Drawing:
    """One layout file with one or more top cells."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = KIT.technology
        self.cells = {}

    def device(self, name):
        """Make a kit PCell on first use, so that no unused cell becomes a top cell."""
        if name not in self.cells:
            parameters = {"w": "0.5u", "l": "5u"} if name == "rsil" else {}
            self.cells[name] = pcell(self.layout, name, parameters)
        return self.cells[name]

    @property
    def link(self):
        return self.device("rsil")

    @property
    def ptap(self):
        return self.device("ptap1")

    @property
    def ntap(self):
        return self.device("ntap1")

    @property
    def nmos(self):
        return self.device("nmos")

    @property
    def pmos(self):
        return self.device("pmos")

    def top(self, name):
        return self.layout.create_cell(name)

    def place(self, top, child, x, y, rotation=0):
        top.insert(pya.DCellInstArray(child.cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))

    def box(self, top, layer, left, bottom, right, top_edge):
        top.shapes(self.layout.layer(*layer)).insert(pya.DBox(left, bottom, right, top_edge))

    def linked(self, name, well=WELL, neighbours=True):
        """A link at the origin on a well, with a ptap1 and an nmos outside it."""
        top = self.top(name)
        self.place(top, self.link, 0, 0)
        if well is not None:
            self.box(top, NWELL, *well)
        if neighbours:
            self.place(top, self.ptap, 3.0, 0.0)
            self.place(top, self.nmos, 3.0, 3.0)
        return top

    def write(self, path):
        self.layout.write(path)
        print(f"draw_cases: wrote {path}")


def draw(folder):
    os.makedirs(folder, exist_ok=True)

    def one(name, build):
        drawing = Drawing()
        build(drawing, name)
        drawing.write(os.path.join(folder, f"{name}.gds"))

    # Single links
    one("clean", lambda d, n: d.linked(n))
    one("flush", lambda d, n: d.linked(n, well=(0.0, -1.5, 1.5, 6.5)))
    one("outside", lambda d, n: d.linked(n, well=(0.005, -1.5, 1.5, 6.5)))
    one("no_well", lambda d, n: d.linked(n, well=None))

    # Taps at the island edge (ptap1 Activ spans 0..0.78, ntap1 NWell -0.24..1.02)
    one("ptap_gap", lambda d, n: d.place(d.linked(n, neighbours=False), d.ptap, 1.505, 0.0))
    one("ptap_abut", lambda d, n: d.place(d.linked(n, neighbours=False), d.ptap, 1.5, 0.0))
    one("ptap_corner", lambda d, n: d.place(d.linked(n, neighbours=False), d.ptap, 1.5, 6.5))
    one("ntap", lambda d, n: d.place(d.linked(n), d.ntap, 1.74, 2.0))

    # Another device's well merged with the island (pmos NWell spans -0.31..1.18)
    one("merged", lambda d, n: d.place(d.linked(n), d.pmos, 1.31, 2.0))

    # Stray shapes on the island
    one("stray_cont", lambda d, n: d.box(d.linked(n), CONT, 0.9, 2.5, 1.06, 2.66))
    one("stray_poly", lambda d, n: d.box(d.linked(n), GATPOLY, 0.9, 1.0, 1.03, 3.0))

    # Two links, the second turned a quarter (body 4..9 by 0..0.5)
    def two(drawing, name, bad=None):
        top = drawing.top(name)
        drawing.place(top, drawing.link, 0, 0)
        drawing.place(top, drawing.link, 9.0, 0, 90)
        drawing.box(top, NWELL, *WELL)
        drawing.box(top, NWELL, 3.0, -1.5, 10.0, 2.0)
        if bad == "first":
            drawing.place(top, drawing.ptap, -1.78, 0.0)
        if bad == "second":
            drawing.place(top, drawing.ptap, 10.0, 0.0)

    one("two_links", two)
    one("two_links_first_bad", lambda d, n: two(d, n, "first"))
    one("two_links_second_bad", lambda d, n: two(d, n, "second"))

    # Two links sharing one island
    def shared(drawing, name):
        top = drawing.top(name)
        drawing.place(top, drawing.link, 0, 0)
        drawing.place(top, drawing.link, 2.0, 0)
        drawing.box(top, NWELL, -1.0, -1.5, 3.5, 6.5)

    one("shared", shared)

    # No link at all
    def no_link(drawing, name):
        top = drawing.top(name)
        drawing.place(top, drawing.nmos, 0, 0)
        drawing.box(top, NWELL, *WELL)

    one("no_link", no_link)

    # Two top cells
    def two_tops(drawing, name):
        drawing.linked("clean")
        drawing.box(drawing.top("spare"), NWELL, 0, 0, 1, 1)

    one("two_tops", two_tops)


# Folder from -rd folder=PATH
target = globals().get("folder")
if not target:
    fail("give the output folder with klayout -zz -rd folder=PATH -r draw_cases.py")
draw(target)
