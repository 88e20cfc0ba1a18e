# Floating n-well check

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import kit as kit_data
from .errors import InputError

# Kit layers of each kind, fill included
NWELL = ("NWell",)
ACTIV = ("Activ", "Activ.filler")
GATPOLY = ("GatPoly", "GatPoly.filler")
CONT = ("Cont",)
RES = ("RES",)
POLYRES = ("PolyRes",)

# Offending shapes listed per kind before the rest are counted
SHOWN = 3


def load(path, cell_name=None):
    """Read a layout and return it with the cell to check."""
    path = Path(path)
    if not path.exists():
        raise InputError(path, "no such file")
    if not path.is_file():
        raise InputError(path, "is not a file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        for name in {str(path), str(path.resolve())}:
            reason = reason.replace(f", in file: {name}", "").replace(f": {name}", "")
        raise InputError(path, f"cannot be read as a layout ({reason})") from None

    # Pick the cell
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(path, f"has no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise InputError(path, "holds no cells")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise InputError(path, f"has {len(tops)} top cells ({names}), so name one with --cell")
    return layout, tops[0]


def flat(layout, cell, names):
    """Merge the shapes on some kit layers over the flattened cell."""
    kit = kit_data.load()
    region = db.Region()
    for name in names:
        layer, datatype = kit.layer(name)
        index = layout.find_layer(layer, datatype)
        if index is not None:
            region.insert(cell.begin_shapes_rec(index))
    return region.merged()


def place(box, dbu):
    """Print a box in um."""
    def um(value):
        return f"{value * dbu:.3f}".rstrip("0").rstrip(".")
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"


def shapes(region, dbu):
    """Print where the polygons of a region lie, the first few in full."""
    boxes = sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))
    text = ", ".join(place(box, dbu) for box in boxes[:SHOWN])
    if len(boxes) > SHOWN:
        text += f" and {len(boxes) - SHOWN} more"
    return text


def link_bodies(path, layout, cell):
    """The rsil bodies of a flattened cell, or an InputError when it holds none.

    The rsil PCell draws its body as one rectangle on PolyRes, RES and HeatRes between the two GatPoly heads, and no
    GatPoly over it. The body is taken where RES overlaps PolyRes, as in the kit's LVS deck, since rppd and rhigh draw
    no RES."""
    bodies = flat(layout, cell, RES) & flat(layout, cell, POLYRES)
    if bodies.is_empty():
        kit = kit_data.load()
        where = " over ".join(f"{name} {'/'.join(map(str, kit.layer(name)))}" for name in RES + POLYRES)
        raise InputError(path, f"cell {cell.name} has no rsil body ({where})")
    return bodies


def check(path, cell_name=None):
    """Check every rsil link of a layout and return (lines, links, failed links)."""
    layout, cell = load(path, cell_name)
    dbu = layout.dbu

    # Flatten the layers
    nwell = flat(layout, cell, NWELL)
    activ = flat(layout, cell, ACTIV)
    gatpoly = flat(layout, cell, GATPOLY)
    cont = flat(layout, cell, CONT)

    bodies = link_bodies(path, layout, cell)

    # Find the islands
    body_list = sorted(bodies.each(), key=lambda body: (body.bbox().left, body.bbox().bottom))
    islands = sorted(nwell.interacting(bodies).each(), key=lambda island: (island.bbox().left, island.bbox().bottom))

    lines = []
    failed = set()

    # Check each island
    for island_polygon in islands:
        island = db.Region(island_polygon)
        links = bodies.interacting(island)
        heads = gatpoly.interacting(links)
        problems = []

        # Enclosure of each link
        for body in links.each():
            outside = db.Region(body) - nwell
            if not outside.is_empty():
                problems.append(f"link {place(body.bbox(), dbu)} leaves NWell at {shapes(outside, dbu)}")
        if links.count() > 1:
            problems.append(f"holds {links.count()} rsil bodies at {shapes(links, dbu)}")

        # Shapes that overlap or abut the island
        touching = [
            ("Activ", activ.interacting(island)),
            ("Cont", cont.interacting(island).not_inside(heads)),
            ("GatPoly", gatpoly.interacting(island).not_interacting(links)),
        ]
        for name, region in touching:
            if not region.is_empty():
                problems.append(f"touches {name} at {shapes(region, dbu)}")

        link_text = ", ".join(place(body.bbox(), dbu) for body in links.each())
        head = f"island {place(island_polygon.bbox(), dbu)}, link {link_text}"
        if problems:
            lines.append(f"{head}: FAIL, " + "; ".join(problems))
            failed.update(str(body) for body in links.each())
        else:
            lines.append(f"{head}: pass")

    # Links on no NWell
    for body in body_list:
        if nwell.interacting(db.Region(body)).is_empty():
            lines.append(f"link {place(body.bbox(), dbu)}: FAIL, not on NWell")
            failed.add(str(body))

    return lines, len(body_list), len(failed)


def command(label, description, check_layout, argv=None):
    """Run a link check on a GDS from the command line: 0 when every link passes, 1 when one fails, 2 on bad input."""
    parser = argparse.ArgumentParser(prog=f"python3 -m khufusesizer.{label.replace(' ', '_')}",
                                     description=description)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    arguments = parser.parse_args(argv)

    try:
        lines, links, failed = check_layout(arguments.gds, arguments.cell)
    except InputError as error:
        print(f"{label}: error: {error}", file=sys.stderr)
        return 2

    for line in lines:
        print(line)
    if failed:
        print(f"{label}: FAIL ({failed} of {links} links)")
        return 1
    print(f"{label}: PASS ({links} link{'s' if links > 1 else ''})")
    return 0


def main(argv=None):
    return command("nwell", "Check that every rsil link lies on its own floating NWell island.", check, argv)


if __name__ == "__main__":
    sys.exit(main())
