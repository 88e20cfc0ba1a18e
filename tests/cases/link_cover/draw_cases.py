# Link cover check test layouts

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from link_drawing import Drawing, draw_all, refused_cases  # noqa: E402
from khufusesizer import link_cover  # noqa: E402

# Link body at the origin, um (0..0.5 by 0..5), and the area its fill blocks cover
BLOCK = (-1.0, -1.5, 1.5, 6.5)


class CoverDrawing(Drawing):
    """Links with metal on their heads and fill blocks over them."""

    def linked(self, name, x=0.0, skip=None, block=BLOCK):
        """A link at x with metal and vias on both heads and every fill block over it, less the one named."""
        top = self.top(name)
        self.place(top, self.device("rsil"), x, 0)

        # Head pads and a via on each, clear of the body
        self.box(top, "Metal1", x - 0.5, -1.0, x + 1.0, -0.07)
        self.box(top, "Metal1", x - 0.5, 5.07, x + 1.0, 6.0)
        self.box(top, "Via1", x - 0.4, -0.9, x - 0.21, -0.71)
        self.box(top, "Metal2", x - 0.5, -1.0, x + 1.0, -0.6)

        # Fill blocks
        left, bottom, right, top_edge = block
        for layer in link_cover.NOFILL:
            if layer != skip:
                self.box(top, layer, x + left, bottom, x + right, top_edge)
        return top


def cases():
    found = []

    def one(name, build):
        found.append((name, build))

    # Clean link, and metal that ends exactly at the body's side and end
    one("clean", lambda d, n: d.linked(n))
    one("edge_side", lambda d, n: d.box(d.linked(n), "Metal3", -2.0, -1.0, 0.0, 6.0))
    one("edge_end", lambda d, n: d.box(d.linked(n), "Metal2", -0.5, 5.0, 1.0, 6.0))

    # One grid step over the side and the end
    one("past_side", lambda d, n: d.box(d.linked(n), "Metal3", -2.0, -1.0, 0.005, 6.0))
    one("past_end", lambda d, n: d.box(d.linked(n), "Metal2", -0.5, 4.995, 1.0, 6.0))

    # Each conductor over the middle of the body, a via drawn alone
    for layer in link_cover.CONDUCTORS:
        if layer in link_cover.VIAS:
            one(f"over_{layer}", lambda d, n, layer=layer: d.box(d.linked(n), layer, 0.15, 2.4, 0.35, 2.6))
        else:
            one(f"over_{layer}", lambda d, n, layer=layer: d.box(d.linked(n), layer, -0.5, 2.0, 1.0, 3.0))

    # Each fill block left out, and one that stops a grid step short of the body's end
    for layer in link_cover.NOFILL:
        one(f"open_{layer}", lambda d, n, layer=layer: d.linked(n, skip=layer))

    def short(drawing, name):
        top = drawing.linked(name, skip="GatPoly.nofill")
        drawing.box(top, "GatPoly.nofill", -1.0, -1.5, 1.5, 4.995)

    one("short_block", short)

    # Two links, either one covered by Metal4
    def two(drawing, name, bad=None):
        top = drawing.linked(name)
        drawing.place(top, drawing.device("rsil"), 5.0, 0)
        for layer in link_cover.NOFILL:
            drawing.box(top, layer, 4.0, -1.5, 6.5, 6.5)
        if bad is not None:
            drawing.box(top, "Metal4", bad - 0.5, 1.0, bad + 1.0, 1.5)

    one("two_links", two)
    one("two_links_first_bad", lambda d, n: two(d, n, 0.0))
    one("two_links_second_bad", lambda d, n: two(d, n, 5.0))

    # No link at all, and two top cells
    refused_cases(one, "Metal3")

    return found


# Folder from -rd folder=PATH
draw_all(globals().get("folder"), CoverDrawing, cases())
