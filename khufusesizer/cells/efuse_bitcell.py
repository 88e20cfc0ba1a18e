# efuse_bitcell

import math
import sys
from dataclasses import dataclass

import klayout.db as db

from ..errors import InputError
from . import common
from .common import Device
from .drawing import Painter, microns, mos, pcell

NAME = "efuse_bitcell"
PORTS = ("BL", "BLb", "PD", "PDb", "WWL", "RWL", "VSS")
PORT_METALS = {"BL": "Metal3", "BLb": "Metal3", "PD": "Metal3", "PDb": "Metal3",
               "WWL": "Metal2", "RWL": "Metal2", "VSS": "Metal1"}
DEVICES = {
    "MN1": Device(("N", "WWL", "VSS", "VSS"), "program"),
    "MN2": Device(("BL", "RWL", "N", "VSS"), "read"),
    "MN3": Device(("NB", "WWL", "VSS", "VSS"), "program"),
    "MN4": Device(("BLb", "RWL", "NB", "VSS"), "read"),
    "R1": Device(("PD", "N", "NWF1"), "link"),
    "R2": Device(("PDb", "NB", "NWF2"), "link"),
}
PAIRS = (("MN1", "MN3"), ("MN2", "MN4"), ("R1", "R2"))
NOTES = ("The link bodies NWF1 and NWF2 are the floating NWell islands under R1 and R2.",)

# Floorplan, um
RING = 0.5
WELL_MARGIN = 0.6
ROW_WIDTH = 0.5
PD_WIDTH = 2.0
BL_WIDTH = 0.8
PD_GAP = 0.25
LINK_X = 2.5
LINK_Y = 2.5
RWL_Y = 0.3
READ_LEFT = 6.0

# Gap between the read NMOS's active and its gate bar, um
GATE_GAP = 0.1
PROGRAM_X = RING + 1.7

# Fill blocked over each link's island. Metal fill is blocked by NoMetFiller, which the kit's filler honours on every
# metal, because the kit's Magic technology, which extraction uses, reads the metal nofill layers as obstructions
# that shield wiring capacitance (PD lost 12% of its capacitance under them).
NOFILL = ("GatPoly.nofill", "NoMetFiller")


@dataclass(frozen=True)
class Frame:
    """The bit cell's pitch and the x spans of its Metal3 columns, in um, which cells under it continue."""

    width: float
    height: float
    bl: tuple
    blb: tuple
    pd: tuple
    pdb: tuple


def links():
    return common.links(sys.modules[__name__])


def netlist(devices, source):
    return common.subcircuit(sys.modules[__name__], devices, source)


def frame(kit, devices, source):
    """The pitch and Metal3 columns of the bit cell that the sizes give."""
    common.check(sys.modules[__name__], devices, source)
    program, link = devices["MN1"], devices["R1"]

    # Measure the program NMOS in a layout of its own, so that no unused cell is left in the caller's layout
    layout = db.Layout()
    layout.dbu = 0.001
    program_active = mos(kit, layout, program).active
    finger = program["w_um"] / program["fingers"]
    width = 2 * kit.snap(PROGRAM_X + program_active.width() + 0.66 + RING)
    height = kit.snap(_wwl_bottom(link["l_um"], finger) + ROW_WIDTH + 0.4)
    pd_centre = LINK_X + link["w_um"] / 2
    pd = (pd_centre - PD_WIDTH / 2, pd_centre + PD_WIDTH / 2)
    bl = (READ_LEFT + 0.1, READ_LEFT + 0.1 + BL_WIDTH)
    return Frame(width, height, bl, (width - bl[1], width - bl[0]), pd, (width - pd[1], width - pd[0]))


def sized_frame(kit, sizes, source):
    """The frame of the bit cell in loaded sizes, for the cells drawn under it."""
    return frame(kit, sizes.get(NAME), source)


def _wwl_bottom(link_length, finger):
    """Bottom of the WWL row, from the floorplan of the left half."""
    ring_bottom = LINK_Y + link_length + 0.55 + 1.0 + 0.5
    program_top = ring_bottom + RING + 0.6 + 0.9 + finger
    return program_top + 1.3 + RING + 0.3


def widest_read_finger(kit, outline):
    """Widest finger of the turned read NMOS that stays left of the cell's middle, with its gate contact."""
    space = max(kit.rule("M1.b"), kit.rule("M2.b"))
    middle = outline.width / 2 - space / 2
    reach = GATE_GAP + kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c")
    return middle - reach - READ_LEFT


@dataclass(frozen=True)
class ReadPlan:
    """Where the turned read NMOS and its wiring lie in the left half, in um."""

    bottom: float
    right: float
    pad: float
    rise: float
    gate_y: float
    gate_left: float
    source_left: float
    source_right: float


def _read_plan(kit, read, read_mos, outline, shelf_bottom, source):
    """Place the read NMOS, turned so that its fingers stack up the cell below the N shelf, or refuse it."""
    strips = read_mos.strips
    pad = max(kit.rule("V1.a") + 2 * kit.rule("V1.c1"), kit.rule("V2.a") + 2 * kit.rule("V2.c1"))
    rise = (pad - read_mos.strip) / 2
    space = max(kit.rule("M1.b"), kit.rule("M2.b"))

    # Stack the fingers down from the shelf, the top strip's via pad one space below it
    bottom = kit.nearest(shelf_bottom - space - rise - strips[-1][1])[0]
    right = READ_LEFT + read_mos.active.height()

    # Gate bar beside the active, contacted below the first strip
    gate_left = right + GATE_GAP
    gate_y = kit.nearest(bottom + strips[0][0] - rise - space - pad / 2)[0]

    # Source vias one space right of the bit line's pads
    source_left = outline.bl[1] + kit.rule("M2.b")
    plan = ReadPlan(bottom, right, pad, rise, gate_y, gate_left, source_left, source_left + pad)

    # Refuse fingers that would cross the cell's middle
    middle = outline.width / 2 - space / 2
    if right - READ_LEFT > widest_read_finger(kit, outline) + 1e-9 or plan.source_right > middle + 1e-9:
        widest = widest_read_finger(kit, outline)
        finger = read["w_um"] / read["fingers"]
        raise InputError(source, f"{NAME} MN2 is {finger:g} um a finger, and at most {widest:.3f} um a finger fits "
                                 f"left of the cell's middle at the {outline.width:g} um pitch; give it at least "
                                 f"{math.ceil(read['w_um'] / widest - 1e-9)} fingers")

    # Refuse more fingers than fit between RWL and the shelf
    floor = RWL_Y + ROW_WIDTH + kit.rule("M2.b")
    if bottom + strips[0][0] - rise < floor - 1e-9:
        pitch = strips[1][0] - strips[0][0]
        room = shelf_bottom - space - floor - 2 * rise
        most = int((room - read_mos.strip) / pitch + 1e-9)
        raise InputError(source, f"{NAME} MN2 has {read['fingers']} fingers, and at most {most} fit between RWL "
                                 f"and the N shelf; give it fewer, wider fingers")
    return plan


def draw(kit, layout, sizes, source):
    """Draw the cell into a layout and return its top cell."""
    devices = sizes.get(NAME)
    common.check(sys.modules[__name__], devices, source)
    program, read, link = devices["MN1"], devices["MN2"], devices["R1"]
    top = layout.create_cell(NAME)
    contact = kit.rule("Cnt.a")

    # Device cells
    program_mos, read_mos = mos(kit, layout, program), mos(kit, layout, read)
    program_cell, read_cell = program_mos.cell, read_mos.cell
    link_cell = pcell(kit, layout, "rsil", {"w": microns(link["w_um"]), "l": microns(link["l_um"])})
    program_active, program_strips, strip = program_mos.active, program_mos.lefts, program_mos.strip
    link_width, link_length = link["w_um"], link["l_um"]
    finger = program["w_um"] / program["fingers"]
    outline = frame(kit, devices, source)
    height, width = outline.height, outline.width
    half = width / 2

    # Floorplan of the left half, bottom to top
    rwl_bottom = RWL_Y
    link_x, link_y = LINK_X, LINK_Y
    stack_bottom = rwl_bottom + ROW_WIDTH + kit.rule("M2.e") + 0.01
    shelf_bottom = link_y + link_length + 0.55
    shelf_top = shelf_bottom + 1.0
    ring_bottom = shelf_top + 0.5
    bar_bottom = ring_bottom + RING + 0.6
    program_x = PROGRAM_X
    program_y = bar_bottom + 0.9
    program_top = program_y + finger
    ring_top = program_top + 1.3 + RING
    wwl_bottom = _wwl_bottom(link_length, finger)
    plan = _read_plan(kit, read, read_mos, outline, shelf_bottom, source)
    read_left, read_right, read_bottom = READ_LEFT, plan.right, plan.bottom
    island = (link_x - 0.18 - WELL_MARGIN, link_y - 0.53 - WELL_MARGIN,
              link_x + link_width + 0.18 + WELL_MARGIN, link_y + link_length + 0.53 + WELL_MARGIN)

    for mirror in (False, True):
        draw = Painter(kit, layout, top, width, mirror)

        # Program NMOS, gate bar and guard ring
        draw.place(program_cell, program_x, program_y)
        first, last = program_x + program_strips[0], program_x + program_strips[-1] + strip
        draw.box("GatPoly", program_x - 0.8, program_top + 0.18, last - strip, program_top + 0.5)
        draw.box("GatPoly", program_x - 0.8, program_top + 0.1, program_x - 0.4, program_top + 0.5)
        draw.box("Cont", program_x - 0.6 - contact / 2, program_top + 0.3 - contact / 2,
                 program_x - 0.6 + contact / 2, program_top + 0.3 + contact / 2)
        draw.via(1, program_x - 0.9, program_top + 0.05, program_x - 0.3, program_top + 0.55)
        draw.box("Metal2", program_x - 0.9, program_top + 0.05, program_x - 0.3, wwl_bottom + ROW_WIDTH)
        draw.box("ThickGateOx", program_x - 1.15, program_y - 0.52, program_x + program_active.width() + 0.27,
                 program_top + 0.8)
        for index, left in enumerate(program_strips):
            x = program_x + left
            if index % 2 == 0:
                draw.box("Metal1", x, program_top - 0.5, x + strip, ring_top - RING)
            else:
                draw.box("Metal1", x, bar_bottom, x + strip, program_y + 0.5)
                draw.via(1, x - 0.065, program_y + 0.2, x + 0.225, program_top - 0.2)
                draw.box("Metal2", x - 0.065, bar_bottom, x + 0.225, program_top - 0.2)
        draw.box("Metal1", first + 0.3, bar_bottom, last - 0.3, bar_bottom + 0.5)

        # N from the drain bar down to the link head and the read NMOS
        draw.via(1, first + 0.3, bar_bottom, last - 0.3, bar_bottom + 0.5)
        draw.box("Metal2", link_x - 0.6, shelf_bottom, plan.source_right, shelf_top)
        draw.box("Metal2", link_x + 1.2, shelf_bottom, link_x + 3.2, bar_bottom + 0.5)

        # Link on its own NWell island, fill blocked over it
        draw.place(link_cell, link_x, link_y)
        draw.box("NWell", *island)
        for layer in NOFILL:
            draw.box(layer, *island)

        # Activ.nofill stops at the link's EXTBlock, because Magic reads it over the link as an obstruction
        # that replaces the rsil. Activ fill keeps its own distance from the island's NWell anyway.
        left, bottom, right, top_edge = island
        block = link_cell.dbbox_per_layer(layout.layer(*kit.layer("EXTBlock")))
        inner = (link_x + block.left, link_y + block.bottom, link_x + block.right, link_y + block.top)
        for piece in ((left, bottom, inner[0], top_edge), (inner[2], bottom, right, top_edge),
                      (inner[0], bottom, inner[2], inner[1]), (inner[0], inner[3], inner[2], top_edge)):
            draw.box("Activ.nofill", *piece)

        # Link heads, PD below the body and N above it
        pad_left, pad_right = link_x - 0.6, link_x + link_width + 0.6
        draw.box("Metal1", pad_left, link_y + link_length + 0.07, pad_right, shelf_top)
        draw.via(1, pad_left, shelf_bottom, pad_right, shelf_top)
        draw.box("Metal1", outline.pd[0], stack_bottom, outline.pd[1], link_y - 0.07)
        draw.via(1, outline.pd[0], stack_bottom, outline.pd[1], link_y - 0.07)
        draw.via(2, outline.pd[0], stack_bottom, outline.pd[1], link_y - 0.07)

        # PD column, stepped aside past the body so that no metal lies over it. The step stays one wide-metal
        # space clear of the VSS pins below the cell and on the ring, which the column ties up to Metal4.
        draw.box("Metal3", outline.pd[0], 0, outline.pd[1], link_y - 0.07)
        draw.box("Metal3", link_x - PD_GAP - PD_WIDTH, kit.snap(kit.rule("M3.e") + 0.01), link_x - PD_GAP, ring_bottom)
        draw.box("Metal3", outline.pd[0], link_y + link_length + 0.07, outline.pd[1], height)

        # Read NMOS, turned so that its gates run along the row
        draw.place(read_cell, read_right, read_bottom, rotation=90)
        gates = [(read_bottom + low, read_bottom + high) for low, high in read_mos.gates]
        strips = [(read_bottom + low, read_bottom + high) for low, high in read_mos.strips]
        poly = contact + 2 * kit.rule("Cnt.c")
        gate_right = plan.gate_left + poly
        draw.box("GatPoly", plan.gate_left, plan.gate_y - poly / 2, gate_right, gates[-1][1])
        for low, high in gates:
            draw.box("GatPoly", read_right, low, gate_right, high)
        gate_x = plan.gate_left + poly / 2
        draw.box("Cont", gate_x - contact / 2, plan.gate_y - contact / 2, gate_x + contact / 2, plan.gate_y + contact / 2)
        draw.via(1, gate_x - plan.pad / 2, plan.gate_y - plan.pad / 2, gate_x + plan.pad / 2, plan.gate_y + plan.pad / 2)

        # Grow the gate's Metal1 pad downward, since a bare via pad is under the Metal1 minimum area
        draw.box("Metal1", gate_x - poly / 2, plan.gate_y - poly / 2 - 0.05, gate_x + poly / 2, plan.gate_y + plan.pad / 2)
        draw.box("Metal2", gate_x - plan.pad / 2, rwl_bottom, gate_x + plan.pad / 2, plan.gate_y + plan.pad / 2)

        # Drains to BL through stacks under its column, sources to the shelf through a Metal2 bar
        for index, (low, high) in enumerate(strips):
            pad_bottom, pad_top = low - plan.rise, high + plan.rise
            if index % 2 == 0:
                draw.box("Metal1", read_left, low, max(read_right, outline.bl[1]), high)
                draw.via(1, outline.bl[0], pad_bottom, outline.bl[1], pad_top)
                draw.via(2, outline.bl[0], pad_bottom, outline.bl[1], pad_top)
            else:
                draw.box("Metal1", read_left, low, max(read_right, plan.source_right), high)
                draw.via(1, plan.source_left, pad_bottom, plan.source_right, pad_top)
        draw.box("Metal2", plan.source_left, strips[1][0] - plan.rise, plan.source_right, shelf_top)

        # Bit line column
        draw.box("Metal3", outline.bl[0], 0, outline.bl[1], height)

    # Guard ring of ptap1 pieces round both program NMOS, with a bar between them
    draw = Painter(kit, layout, top, width)
    inner_bottom, inner_top = ring_bottom + RING, ring_top - RING
    pieces = [(0, ring_bottom, width, inner_bottom), (0, inner_top, width, ring_top),
              (0, inner_bottom, RING, inner_top), (width - RING, inner_bottom, width, inner_top),
              (half - RING, inner_bottom, half + RING, inner_top)]
    for left, bottom, right, top_edge in pieces:
        tap = pcell(kit, layout, "ptap1", {"w": microns(kit.snap(right - left)), "l": microns(kit.snap(top_edge - bottom))})
        draw.place(tap, left, bottom)
        draw.box("Metal1", left, bottom, right, top_edge)

    # Rows
    draw.box("Metal2", 0, rwl_bottom, width, rwl_bottom + ROW_WIDTH)
    draw.box("Metal2", 0, wwl_bottom, width, wwl_bottom + ROW_WIDTH)

    # Port labels
    pd_centre = (outline.pd[0] + outline.pd[1]) / 2
    places = {
        "PD": (pd_centre - 0.5, height - 1.0, pd_centre + 0.5, height),
        "PDb": (width - pd_centre - 0.5, height - 1.0, width - pd_centre + 0.5, height),
        "BL": (outline.bl[0], height - 1.0, outline.bl[1], height),
        "BLb": (outline.blb[0], height - 1.0, outline.blb[1], height),
        "RWL": (0, rwl_bottom, 1.0, rwl_bottom + ROW_WIDTH),
        "WWL": (0, wwl_bottom, 1.0, wwl_bottom + ROW_WIDTH),
        "VSS": (0, ring_bottom + 1.0, RING, ring_bottom + 2.0),
    }
    for port in PORTS:
        draw.label(PORT_METALS[port], port, *places[port])

    # Cell boundary
    draw.box("prBoundary.boundary", 0, 0, width, height)
    return top
