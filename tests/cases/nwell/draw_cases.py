# N-well check test layouts

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from link_drawing import Drawing, draw_all, refused_cases  # noqa: E402

# Island around a link at the origin, um (body 0..0.5 by 0..5)
WELL = (-1.0, -1.5, 1.5, 6.5)


class WellDrawing(Drawing):
    """Links on wells, with the kit's taps and MOS beside them."""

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

    def linked(self, name, well=WELL, neighbours=True):
        """A link at the origin on a well, with a ptap1 and an nmos outside it."""
        top = self.top(name)
        self.place(top, self.link, 0, 0)
        if well is not None:
            self.box(top, "NWell", *well)
        if neighbours:
            self.place(top, self.ptap, 3.0, 0.0)
            self.place(top, self.nmos, 3.0, 3.0)
        return top


def cases():
    found = []

    def one(name, build):
        found.append((name, build))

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
    one("stray_cont", lambda d, n: d.box(d.linked(n), "Cont", 0.9, 2.5, 1.06, 2.66))
    one("stray_poly", lambda d, n: d.box(d.linked(n), "GatPoly", 0.9, 1.0, 1.03, 3.0))

    # Two links, the second turned a quarter (body 4..9 by 0..0.5)
    def two(drawing, name, bad=None):
        top = drawing.top(name)
        drawing.place(top, drawing.link, 0, 0)
        drawing.place(top, drawing.link, 9.0, 0, 90)
        drawing.box(top, "NWell", *WELL)
        drawing.box(top, "NWell", 3.0, -1.5, 10.0, 2.0)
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
        drawing.box(top, "NWell", -1.0, -1.5, 3.5, 6.5)

    one("shared", shared)

    # No link at all, and two top cells
    refused_cases(one, "NWell")

    return found


# Folder from -rd folder=PATH
draw_all(globals().get("folder"), WellDrawing, cases())
