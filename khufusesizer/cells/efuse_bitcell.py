# efuse_bitcell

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
LINK_X = 2.5
LINK_Y = 2.5
READ_LEFT = 6.0
PROGRAM_X = RING + 1.7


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


def draw(kit, layout, sizes, source):
    """Draw the cell into a layout and return its top cell."""
    devices = sizes.get(NAME)
    common.check(sys.modules[__name__], devices, source)
    program, read, link = devices["MN1"], devices["MN2"], devices["R1"]
    if read["fingers"] != 1:
        raise InputError(source, "MN2 must have one finger in this layout")
    top = layout.create_cell(NAME)
    contact = kit.rule("Cnt.a")

    # Device cells
    program_mos, read_mos = mos(kit, layout, program), mos(kit, layout, read)
    program_cell, read_cell = program_mos.cell, read_mos.cell
    link_cell = pcell(kit, layout, "rsil", {"w": microns(link["w_um"]), "l": microns(link["l_um"])})
    program_active, program_strips, strip = program_mos.active, program_mos.lefts, program_mos.strip
    read_active, read_strips, read_strip = read_mos.active, read_mos.lefts, read_mos.strip
    link_width, link_length = link["w_um"], link["l_um"]
    finger = program["w_um"] / program["fingers"]

    # Floorplan of the left half, bottom to top
    rwl_bottom = 4.4
    link_x, link_y = LINK_X, LINK_Y
    read_left, read_bottom = READ_LEFT, 6.0
    shelf_bottom = link_y + link_length + 0.55
    shelf_top = shelf_bottom + 1.0
    ring_bottom = shelf_top + 0.5
    bar_bottom = ring_bottom + RING + 0.6
    program_x = PROGRAM_X
    program_y = bar_bottom + 0.9
    program_top = program_y + finger
    ring_top = program_top + 1.3 + RING
    wwl_bottom = _wwl_bottom(link_length, finger)
    outline = frame(kit, devices, source)
    height, width = outline.height, outline.width
    half = width / 2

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
        draw.box("Metal2", link_x - 0.6, shelf_bottom, read_left + 1.0, shelf_top)
        draw.box("Metal2", link_x + 1.2, shelf_bottom, link_x + 3.2, bar_bottom + 0.5)

        # Link on its own NWell island
        draw.place(link_cell, link_x, link_y)
        draw.box("NWell", link_x - 0.18 - WELL_MARGIN, link_y - 0.53 - WELL_MARGIN,
                 link_x + link_width + 0.18 + WELL_MARGIN, link_y + link_length + 0.53 + WELL_MARGIN)
        pad_left, pad_right = link_x - 0.6, link_x + link_width + 0.6
        draw.box("Metal1", pad_left, link_y + link_length + 0.07, pad_right, shelf_top)
        draw.via(1, pad_left, shelf_bottom, pad_right, shelf_top)
        draw.box("Metal1", pad_left, 0.5, pad_right, link_y - 0.07)
        draw.via(1, pad_left, 0.5, pad_right, 1.9)
        draw.via(2, pad_left, 0.5, pad_right, 1.9)

        # Read NMOS, turned so the gate runs along the row
        draw.place(read_cell, read_left + read_active.height(), read_bottom, rotation=90)
        gate_y = read_bottom + 0.405
        read_right = read_left + read_active.height()
        draw.box("GatPoly", read_right, gate_y - read["l_um"] / 2, read_right + 0.75, gate_y + read["l_um"] / 2)
        draw.box("GatPoly", read_right + 0.35, gate_y - 0.2, read_right + 0.75, gate_y + 0.2)
        draw.box("Cont", read_right + 0.55 - contact / 2, gate_y - contact / 2,
                 read_right + 0.55 + contact / 2, gate_y + contact / 2)
        draw.via(1, read_right + 0.3, gate_y - 0.25, read_right + 0.8, gate_y + 0.25)
        draw.box("Metal2", read_right + 0.3, rwl_bottom, read_right + 0.8, gate_y + 0.25)
        source_y = read_bottom + read_strips[1]
        drain_y = read_bottom + read_strips[0]
        draw.box("Metal1", read_left + 0.1, source_y, read_right - 0.1, shelf_top)
        draw.via(1, read_left + 0.1, shelf_bottom, read_right - 0.1, shelf_top)
        draw.box("Metal1", read_left + 0.1, rwl_bottom + ROW_WIDTH + 0.3, read_right - 0.1, drain_y + read_strip)
        draw.via(1, read_left + 0.1, rwl_bottom + ROW_WIDTH + 0.3, read_right - 0.1, rwl_bottom + ROW_WIDTH + 0.9)
        draw.via(2, read_left + 0.1, rwl_bottom + ROW_WIDTH + 0.3, read_right - 0.1, rwl_bottom + ROW_WIDTH + 0.9)

        # Columns
        pd_centre = link_x + link_width / 2
        draw.box("Metal3", pd_centre - PD_WIDTH / 2, 0, pd_centre + PD_WIDTH / 2, height)
        draw.box("Metal3", read_left + 0.1, 0, read_left + 0.1 + BL_WIDTH, height)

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
    pd_centre = link_x + link_width / 2
    places = {
        "PD": (pd_centre - 0.5, height - 1.0, pd_centre + 0.5, height),
        "PDb": (width - pd_centre - 0.5, height - 1.0, width - pd_centre + 0.5, height),
        "BL": (read_left + 0.1, height - 1.0, read_left + 0.1 + BL_WIDTH, height),
        "BLb": (width - read_left - 0.1 - BL_WIDTH, height - 1.0, width - read_left - 0.1, height),
        "RWL": (0, rwl_bottom, 1.0, rwl_bottom + ROW_WIDTH),
        "WWL": (0, wwl_bottom, 1.0, wwl_bottom + ROW_WIDTH),
        "VSS": (0, ring_bottom + 1.0, RING, ring_bottom + 2.0),
    }
    for port in PORTS:
        draw.label(PORT_METALS[port], port, *places[port])

    # Cell boundary
    draw.box("prBoundary.boundary", 0, 0, width, height)
    return top
