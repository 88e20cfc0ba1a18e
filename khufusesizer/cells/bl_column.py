# bl_column

import sys
from dataclasses import dataclass

import klayout.db as db

from ..errors import InputError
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
ROW = 0.5
STRAP_X = 0.3
STRAP = 0.6
TAP = 1.0
TAP_INSET = 1.0
TIE = 0.95
TOP_MARGIN = 0.3

# Layers whose fill is kept off the matched rows
# Metal fill is blocked by NoMetFiller, which the kit's filler honours on every metal and Magic reads as a comment.
# Magic reads Metal1.nofill to Metal5.nofill as obstructions that stand in for metal when it extracts capacitance,
# which drops most of the coupling of the wires beside them.
NOFILL = ("Activ", "GatPoly")


@dataclass(frozen=True)
class Turned:
    """A one-finger MOS PCell turned so that its current runs along y, and its boxes in the turned frame."""

    cell: object
    rotation: int
    active: object
    source: object
    drain: object
    gate: object

    def moved(self, x, y):
        shift = db.DVector(x, y)
        return Turned(self.cell, self.rotation, self.active.moved(shift), self.source.moved(shift),
                      self.drain.moved(shift), self.gate.moved(shift))


@dataclass(frozen=True)
class Spacing:
    """Spaces and pads from the kit's rules, in um."""

    metal1: float
    metal2: float
    row: float
    via_pad: float
    poly_pad: float
    half_gap: float

    @classmethod
    def of(cls, kit, line_width):
        metal1 = max(kit.rule("M1.b"), kit.rule("M1.e"))
        metal2 = max(kit.rule("M2.b"), kit.rule("M2.e"))
        poly_pad = kit.rule("Cnt.a") + 2 * kit.rule("Cnt.d")
        via_pad = max([kit.rule(f"V{number}.a") + 2 * kit.rule(f"V{number}.c1") for number in (1, 2)]
                      + [kit.rule("M2.d") / line_width])

        # Keep the gate contacts of a pair apart by their poly and by their Metal1 pads
        by_poly = kit.rule("Gat.d") + poly_pad + kit.rule("Gat.b") / 2
        by_metal = kit.rule("Gat.d") + poly_pad / 2 + ROW / 2 + metal1 / 2
        return cls(metal1, metal2, max(metal1, metal2), up(kit, via_pad), poly_pad, up(kit, max(by_poly, by_metal)))


def up(kit, value):
    """A length rounded up to the grid."""
    below, above = kit.nearest(value)
    return below if kit.on_grid(value) else above


def turned(kit, layout, size, source_below):
    """The PCell of a size, turned so that its source strip lies below its drain strip or above it."""
    device = mos(kit, layout, size)
    rotation = 90 if source_below else 270
    turn = db.DCplxTrans(1, rotation, False, 0, 0)
    active = device.active

    def across(span):
        return db.DBox(span[0], active.bottom, span[1], active.top).transformed(turn)

    return Turned(device.cell, rotation, active.transformed(turn), across(device.strips[0]),
                  across(device.strips[-1]), across(device.gates[0]))


def place_device(draw, kit, spacing, device, inner, bottom, row, line, supply):
    """Draw the left device of a pair with its active's inner end at x = inner and its bottom at y = bottom."""
    shift = (inner - device.active.right, bottom - device.active.bottom)
    draw.place(device.cell, *shift, device.rotation)
    placed = device.moved(*shift)
    active, source, drain, gate = placed.active, placed.source, placed.drain, placed.gate

    # Run the source to its supply
    draw.box("Metal1", source.left, min(source.bottom, supply), source.right, max(source.top, supply))

    # Take the drain to the bit line
    middle = drain.center().y
    draw.box("Metal1", min(line[0], drain.left), drain.bottom, max(line[1], drain.right), drain.top)
    for number in (1, 2):
        draw.via(number, line[0], middle - spacing.via_pad / 2, line[1], middle + spacing.via_pad / 2)

    # Contact the gate on a poly runner past the inner end, under its row
    runner = active.right + kit.rule("Gat.d")
    centre = runner + spacing.poly_pad / 2
    contact = kit.rule("Cnt.a")
    draw.box("GatPoly", active.right, gate.bottom, runner + spacing.poly_pad, gate.top)
    draw.box("GatPoly", runner, min(gate.bottom, row - spacing.poly_pad / 2),
             runner + spacing.poly_pad, max(gate.top, row + spacing.poly_pad / 2))
    draw.box("Cont", centre - contact / 2, row - contact / 2, centre + contact / 2, row + contact / 2)
    draw.via(1, centre - ROW / 2, row - ROW / 2, centre + ROW / 2, row + ROW / 2)


def draw(kit, layout, sizes, source):
    """Draw the cell into a layout and return its top cell."""
    devices = sizes.get(NAME)
    common.check(sys.modules[__name__], devices, source)
    for name, size in devices.items():
        if size["fingers"] != 1:
            raise InputError(source, f"{NAME} {name} must have one finger in this layout")
    frame = efuse_bitcell.sized_frame(kit, sizes, source)
    width = frame.width
    spacing = Spacing.of(kit, frame.bl[1] - frame.bl[0])
    inner = width / 2 - spacing.half_gap

    # Turn every device so that its current runs along y
    # A pair is then drawn as a device and its mirror image about the middle, which keeps both sources on the same
    # side and gives BL and BLb the same wiring.
    normal = turned(kit, layout, devices["MP1"], True)
    test = turned(kit, layout, devices["MP3"], False)
    precharge = turned(kit, layout, devices["MN1"], False)

    # Check that each pair fits inside the well and clear of the VDD straps
    least = max(sa_dff.EDGE + kit.rule("NW.c"), STRAP_X + STRAP + spacing.metal1)
    for name, device in (("MP1", normal), ("MP3", test), ("MN1", precharge)):
        if inner - device.active.width() < least - 1e-6:
            raise InputError(source, f"{NAME} {name} is {common.number(devices[name]['w_um'])} um wide, but the "
                                     f"bit cell's pitch of {common.number(width)} um leaves room for "
                                     f"{common.number(inner - least)} um")
    tap = pcell(kit, layout, "ntap1", {"w": microns(kit.snap(width - 2 * TAP_INSET)), "l": microns(TAP)})
    tie = pcell(kit, layout, "ptap1", {"w": microns(kit.snap(width - 2 * TAP_INSET)), "l": microns(TIE)})
    tie_implant = -tie.dbbox_per_layer(layout.layer(*kit.layer("pSD"))).bottom

    # Stack the rows, bottom to top
    # The normal loads stand on the VDD rail with their drains up, and the test loads and the precharge NMOS hang
    # from their supplies with their drains down, so that each control row lies between two rows of drains.
    normal_bottom = RAIL
    normal_drain = normal_bottom + normal.drain.center().y - normal.active.bottom
    normal_gate = normal_drain + spacing.via_pad / 2 + spacing.row + ROW / 2
    test_gate = normal_gate + ROW + spacing.row
    test_drain = test_gate + ROW / 2 + spacing.row + spacing.via_pad / 2
    test_bottom = test_drain - (test.drain.center().y - test.active.bottom)
    test_top = test_bottom + test.active.height()
    bus_bottom = up(kit, test_top + max(kit.rule("Act.b"), kit.rule("pSD.c") + kit.rule("pSD.d")))
    bus_top = bus_bottom + TAP
    well_top = bus_top + kit.rule("NW.e")
    precharge_gate = bus_top + spacing.row + ROW / 2
    precharge_drain = precharge_gate + ROW / 2 + spacing.row + spacing.via_pad / 2
    precharge_bottom = max(precharge_drain - (precharge.drain.center().y - precharge.active.bottom),
                           well_top + kit.rule("NW.d"))
    precharge_top = precharge_bottom + precharge.active.height()
    gate_top = precharge_bottom + precharge.gate.top - precharge.active.bottom
    vss_bottom = up(kit, max(precharge_top + kit.rule("Act.b"), precharge_top + kit.rule("pSD.d") + tie_implant,
                             gate_top + kit.rule("pSD.j") + tie_implant))
    height = up(kit, vss_bottom + TIE + TOP_MARGIN)

    # Draw the left device of each pair and its mirror image
    top = layout.create_cell(NAME)
    draw = Painter(kit, layout, top, width)
    for mirror in (False, True):
        side = Painter(kit, layout, top, width, mirror)
        place_device(side, kit, spacing, normal, inner, normal_bottom, normal_gate, frame.bl, 0.0)
        place_device(side, kit, spacing, test, inner, test_bottom, test_gate, frame.bl, bus_bottom)
        place_device(side, kit, spacing, precharge, inner, precharge_bottom, precharge_gate, frame.bl, vss_bottom)

    # VDD rail, bus, end straps and the n-well tie
    draw.box("Metal1", 0, 0, width, RAIL)
    draw.box("Metal1", 0, bus_bottom, width, bus_top)
    for left in (STRAP_X, width - STRAP_X - STRAP):
        draw.box("Metal1", left, 0, left + STRAP, bus_top)
    draw.place(tap, TAP_INSET, bus_bottom)
    # Take sa_dff's well edges, because a step where the two wells meet leaves a notch in the generated nBuLay
    draw.box("NWell", sa_dff.EDGE, 0, width - sa_dff.EDGE, well_top)

    # VSS rail over the substrate tie
    draw.box("Metal1", 0, vss_bottom, width, height)
    draw.place(tie, TAP_INSET, vss_bottom)

    # Block fill over the matched rows
    # Cut Activ.nofill round the active, poly and contacts, because Magic reads it as an obstruction on the plane
    # that holds all three, where it would replace the gate runners and part each gate from its row.
    bands = (db.DBox(0, normal_bottom, width, bus_bottom), db.DBox(0, precharge_gate - ROW / 2, width, vss_bottom))
    drawn = db.Region()
    for layer in ("Activ", "GatPoly", "Cont"):
        drawn += db.Region(top.begin_shapes_rec(draw.index(layer)))
    for layer in NOFILL:
        for band in bands:
            blocked = db.Region(band.to_itype(layout.dbu))
            top.shapes(draw.index(f"{layer}.nofill")).insert(blocked - drawn if layer == "Activ" else blocked)
    for band in bands:
        draw.box("NoMetFiller", band.left, band.bottom, band.right, band.top)

    # Control rows and bit lines
    rows = {"LOADb_NORMAL": normal_gate, "LOADb_TEST": test_gate, "PRECHARGE": precharge_gate}
    for name, y in rows.items():
        draw.box("Metal2", 0, y - ROW / 2, width, y + ROW / 2)
        draw.label(PORT_METALS[name], name, 0, y - ROW / 2, 1.0, y + ROW / 2)
    for name, line in zip(("BL", "BLb"), (frame.bl, frame.blb)):
        draw.box("Metal3", line[0], 0, line[1], height)
        draw.label(PORT_METALS[name], name, line[0], height - 1.0, line[1], height)
    draw.label(PORT_METALS["VDD"], "VDD", 0, 0, 1.0, RAIL)
    draw.label(PORT_METALS["VSS"], "VSS", 0, height - RAIL, 1.0, height)

    # Cell boundary
    draw.box("prBoundary.boundary", 0, 0, width, height)
    return top
