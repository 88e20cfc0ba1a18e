# Link cover check

import sys

import klayout.db as db

from .nwell import command, flat, link_bodies, load, place, shapes

# Conductors kept off every link body, fill included
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
CONDUCTORS = (*METALS, *[f"{metal}.filler" for metal in METALS], *VIAS)

# Fill blocked over every link body: poly fill by GatPoly.nofill and metal fill by NoMetFiller, which the kit's
# filler honours on every metal. Activ is left out, because its fill keeps 1 um from NWell (AFil.d), which the n-well
# check holds round every body, and Activ.nofill over a body makes Magic lose the rsil. The metal nofill layers are
# not asked for, because Magic's extraction reads them as shields.
NOFILL = ("GatPoly.nofill", "NoMetFiller")


def check(path, cell_name=None):
    """Check what covers every rsil body of a layout and return (lines, links, failed links)."""
    layout, cell = load(path, cell_name)
    dbu = layout.dbu

    bodies = link_bodies(path, layout, cell)

    # Flatten each layer once
    conductors = {name: flat(layout, cell, (name,)) for name in CONDUCTORS}
    blocks = {name: flat(layout, cell, (name,)) for name in NOFILL}

    lines = []
    failed = 0
    for body in sorted(bodies.each(), key=lambda body: (body.bbox().left, body.bbox().bottom)):
        region = db.Region(body)
        problems = []

        # Metal and vias over the body; a shape that only touches its edge is allowed
        for name, shapes_on in conductors.items():
            over = shapes_on & region
            if not over.is_empty():
                problems.append(f"{name} over the body at {shapes(over, dbu)}")

        # Fill blocks that leave part of the body open
        for name, block in blocks.items():
            open_part = region - block
            if not open_part.is_empty():
                problems.append(f"{name} leaves the body open at {shapes(open_part, dbu)}")

        head = f"link {place(body.bbox(), dbu)}"
        if problems:
            lines.append(f"{head}: FAIL, " + "; ".join(problems))
            failed += 1
        else:
            lines.append(f"{head}: pass")

    return lines, bodies.count(), failed


def main(argv=None):
    return command("link cover", "Check that no metal or via lies over any rsil link body and that fill is blocked "
                                 "over it.", check, argv)


if __name__ == "__main__":
    sys.exit(main())
