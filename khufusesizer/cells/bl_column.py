# bl_column

import sys

from . import common, efuse_bitcell, sa_dff
from .common import Device
from .drawing import Painter, microns, mos, pcell

NAME = "bl_column"
PORTS = ("BL", "BLb", "PRECHARGE", "LOADb_NORMAL", "LOADb_TEST", "VDD", "VSS")
PORT_METALS = {"BL": "Metal3", "BLb": "Metal3", "PRECHARGE": "Metal2", "LOADb_NORMAL": "Metal2",
               "LOADb_TEST": "Metal2", "VDD": "Metal1", "VSS": "Metal1"}
DEVICES = {
    "MN1": Device(("BL", "PRECHARGE", "VSS", "VSS"), "precharge"),
    "MN2": Device(("BLb", "PRECHARGE", "VSS", "VSS"), "precharge"),
    "MP1": Device(("BL", "LOADb_NORMAL", "VDD", "VDD"), "load"),
    "MP2": Device(("BLb", "LOADb_NORMAL", "VDD", "VDD"), "load"),
    "MP3": Device(("BL", "LOADb_TEST", "VDD", "VDD"), "load"),
    "MP4": Device(("BLb", "LOADb_TEST", "VDD", "VDD"), "load"),
}
PAIRS = (("MN1", "MN2"), ("MP1", "MP2"), ("MP3", "MP4"))
NOTES = ("MP1 and MP2 are the normal loads and MP3 and MP4 the weaker test loads.",)


def links():
    return common.links(sys.modules[__name__])


def netlist(devices, source):
    return common.subcircuit(sys.modules[__name__], devices, source)


# Floorplan, um
RAIL = 0.6
GAP = 1.0
PAD = 0.25
GATE_REACH = 0.55
ROW_HALF = 0.25
STRAP = 0.6
TAP = 1.0
WELL_ENCLOSURE = 0.4


def place_pair(draw, kit, layout, size, bottom, gate_below, supply_y, centre, lines):
    """Place two equal devices side by side in the same orientation and wire them.

    Both drains face the middle and are taken on Metal2 over the device's gate to its bit line in 'lines', so
    that BL and BLb see the same wiring. The outer strips are the sources, run to supply_y. The gate is
    contacted above the active, or below it when gate_below is set, and the contact's y is returned.
    """
    device = mos(kit, layout, size)
    cell, active, lefts, strip = device.cell, device.active, device.lefts, device.strip
    top = bottom + size["w_um"]
    gate_y = bottom - GATE_REACH if gate_below else top + GATE_REACH
    contact = kit.rule("Cnt.a")
    enclosure = kit.rule("Cnt.c")
    pad_width = max(size["l_um"], contact + 2 * enclosure)
    middle = (bottom + top) / 2
    for left, line, inner in zip((centre - GAP / 2 - active.width(), centre + GAP / 2), lines, (-1, 0)):
        draw.place(cell, left, bottom)

        # Source to the supply
        source = left + lefts[-1 - inner]
        draw.box("Metal1", source, min(supply_y, bottom), source + strip, max(supply_y, top))

        # Gate contact on a poly pad
        gate = left + lefts[0] + strip + (lefts[-1] - lefts[0] - strip) / 2
        edge = bottom if gate_below else top
        draw.box("GatPoly", gate - size["l_um"] / 2, min(edge, gate_y), gate + size["l_um"] / 2, max(edge, gate_y))
        draw.box("GatPoly", gate - pad_width / 2, gate_y - contact / 2 - enclosure,
                 gate + pad_width / 2, gate_y + contact / 2 + enclosure)
        draw.box("Cont", gate - contact / 2, gate_y - contact / 2, gate + contact / 2, gate_y + contact / 2)
        draw.via(1, gate - PAD, gate_y - PAD, gate + PAD, gate_y + PAD)

        # Drain to the bit line
        drain = left + lefts[inner] + strip / 2
        reach = min(PAD, size["w_um"] / 2 - 0.05)
        draw.via(1, drain - 0.18, middle - reach, drain + 0.18, middle + reach)
        draw.box("Metal2", min(drain - 0.18, line[0]), middle - reach, max(drain + 0.18, line[1]), middle + reach)
        draw.via(2, line[0], middle - reach, line[1], middle + reach)
    return gate_y


def draw(kit, layout, sizes, source):
    """Draw the cell into a layout and return its top cell."""
    devices = sizes.get(NAME)
    common.check(sys.modules[__name__], devices, source)
    frame = efuse_bitcell.sized_frame(kit, sizes, source)
    width, centre = frame.width, frame.width / 2
    normal, test, precharge = devices["MP1"], devices["MP3"], devices["MN1"]
    top = layout.create_cell(NAME)
    draw = Painter(kit, layout, top, width)
    lines = (frame.bl, frame.blb)
    row_gap = 2 * ROW_HALF + kit.rule("M2.b") + 0.09

    # Normal loads over the VDD rail, gates up to LOADb_NORMAL
    normal_bottom = RAIL + 0.4
    normal_gate = place_pair(draw, kit, layout, normal, normal_bottom, False, 0.0, centre, lines)

    # Test loads, gates down to LOADb_TEST, sources up to the VDD bus
    test_gate = normal_gate + row_gap
    test_bottom = test_gate + GATE_REACH
    bus_bottom = test_bottom + test["w_um"] + 0.4
    bus_top = bus_bottom + TAP
    place_pair(draw, kit, layout, test, test_bottom, True, bus_bottom, centre, lines)

    # Precharge NMOS, gates down to PRECHARGE, sources up to the VSS rail
    well_top = bus_top + WELL_ENCLOSURE
    precharge_gate = well_top + 0.6
    precharge_bottom = precharge_gate + GATE_REACH
    vss_bottom = precharge_bottom + precharge["w_um"] + 0.6
    height = kit.snap(vss_bottom + TAP - 0.05 + 0.3)
    place_pair(draw, kit, layout, precharge, precharge_bottom, True, vss_bottom, centre, lines)

    # VDD rail, bus, end straps and the n-well tie
    draw.box("Metal1", 0, 0, width, RAIL)
    draw.box("Metal1", 0, bus_bottom, width, bus_top)
    for left in (0.3, width - 0.3 - STRAP):
        draw.box("Metal1", left, 0, left + STRAP, bus_top)
    tap = pcell(kit, layout, "ntap1", {"w": microns(kit.snap(width - 2.0)), "l": microns(TAP)})
    draw.place(tap, 1.0, bus_bottom)
    # Take sa_dff's well edges, because a step where the two wells meet leaves a notch in the generated nBuLay
    draw.box("NWell", sa_dff.EDGE, 0, width - sa_dff.EDGE, well_top)

    # VSS rail over the substrate tie
    draw.box("Metal1", 0, vss_bottom, width, height)
    tie = pcell(kit, layout, "ptap1", {"w": microns(kit.snap(width - 2.0)), "l": microns(kit.snap(height - 0.3 - vss_bottom))})
    draw.place(tie, 1.0, vss_bottom)

    # Control rows and bit lines
    rows = {"LOADb_NORMAL": normal_gate, "LOADb_TEST": test_gate, "PRECHARGE": precharge_gate}
    for name, y in rows.items():
        draw.box("Metal2", 0, y - ROW_HALF, width, y + ROW_HALF)
        draw.label(PORT_METALS[name], name, 0, y - ROW_HALF, 1.0, y + ROW_HALF)
    for name, line in zip(("BL", "BLb"), lines):
        draw.box("Metal3", line[0], 0, line[1], height)
        draw.label(PORT_METALS[name], name, line[0], height - 1.0, line[1], height)
    draw.label(PORT_METALS["VDD"], "VDD", 0, 0, 1.0, RAIL)
    draw.label(PORT_METALS["VSS"], "VSS", 0, height - RAIL, 1.0, height)

    # Cell boundary
    draw.box("prBoundary.boundary", 0, 0, width, height)
    return top
