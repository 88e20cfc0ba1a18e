# sa_dff

import sys

from ..errors import InputError
from . import common, efuse_bitcell
from .common import Device
from .drawing import Painter, microns, mos, pcell

NAME = "sa_dff"
PORTS = ("BL", "BLb", "SAENb", "DOUT", "VDD", "VSS")
PORT_METALS = {"BL": "Metal3", "BLb": "Metal3", "SAENb": "Metal2", "DOUT": "Metal2",
               "VDD": "Metal1", "VSS": "Metal1"}
DEVICES = {
    # StrongARM stage
    "MP1": Device(("TAIL", "SAENb", "VDD", "VDD"), "core_pmos"),
    "MP2": Device(("P", "BL", "TAIL", "VDD"), "core_pmos"),
    "MP3": Device(("Q", "BLb", "TAIL", "VDD"), "core_pmos"),
    "MP4": Device(("RESET", "SET", "P", "VDD"), "core_pmos"),
    "MP5": Device(("SET", "RESET", "Q", "VDD"), "core_pmos"),
    "MN1": Device(("RESET", "SET", "VSS", "VSS"), "core_nmos"),
    "MN2": Device(("SET", "RESET", "VSS", "VSS"), "core_nmos"),
    "MN3": Device(("P", "SAENb", "VSS", "VSS"), "core_nmos"),
    "MN4": Device(("Q", "SAENb", "VSS", "VSS"), "core_nmos"),
    "MN5": Device(("RESET", "SAENb", "VSS", "VSS"), "core_nmos"),
    "MN6": Device(("SET", "SAENb", "VSS", "VSS"), "core_nmos"),

    # NOR set-reset latch
    "MP6": Device(("NOR1", "RESET", "VDD", "VDD"), "core_pmos"),
    "MP7": Device(("DOUT", "DOUTb", "NOR1", "VDD"), "core_pmos"),
    "MP8": Device(("NOR2", "SET", "VDD", "VDD"), "core_pmos"),
    "MP9": Device(("DOUTb", "DOUT", "NOR2", "VDD"), "core_pmos"),
    "MN7": Device(("DOUT", "RESET", "VSS", "VSS"), "core_nmos"),
    "MN8": Device(("DOUT", "DOUTb", "VSS", "VSS"), "core_nmos"),
    "MN9": Device(("DOUTb", "SET", "VSS", "VSS"), "core_nmos"),
    "MN10": Device(("DOUTb", "DOUT", "VSS", "VSS"), "core_nmos"),
}
PAIRS = (("MP2", "MP3"), ("MP4", "MP5"), ("MN1", "MN2"), ("MN3", "MN4"), ("MN5", "MN6"),
         ("MP6", "MP8"), ("MP7", "MP9"), ("MN7", "MN9"), ("MN8", "MN10"))
NOTES = ("A lower BL draws less current in MP2, so SET rises when BL is above BLb and DOUT becomes 1.",
         "SET and RESET rest low while SAENb is high, and the NOR latch holds DOUT.")

# Devices drawn as fingers of one PCell, which share a diffusion
FINGER_PAIRS = (("MN5", "MN3"), ("MP6", "MP7"), ("MN7", "MN8"))

# Floorplan, um
RAIL = 0.6
EDGE = 0.35
INSIDE = 0.3
TRACK = 0.3
PITCH = 1.6
PAD = 0.3
TAP = 0.6
MATCHED_ROW = 6
NOR_X = 0.75
RESET_X = 2.35
TAIL_X = 3.1

# The two inner halves stand this far apart, which leaves room between them for the crossings of the track pairs
CENTRE_GAP = 2.9

# The outer halves of the input pair stand next to the dummies, which couple P a little more to VDD than Q, so Q's
# track runs this much further out at both ends. A longer Q moves the offset up by about 3 mV per um at every corner,
# and the slow corner sits about 2.5 mV above the others, so this length centres the three.
Q_TRIM = 0.2

# The ntap1 PCell draws nBuLay round its tap, which must stay NBL.b from the next column's, so the tap stops
# this far from the sides.
NTAP_INSET = 1.5

# The PCell leaves out the contacts of a finger narrower than this that is no whole number of 10 nm
CONTACTED = 0.3

# Mirror of each side's nets on the other side
MIRRORED = {"RESET": "SET", "SET": "RESET", "DOUT": "DOUTb", "DOUTb": "DOUT", "P": "Q", "Q": "P"}


def links():
    return common.links(sys.modules[__name__])


def netlist(devices, source):
    return common.subcircuit(sys.modules[__name__], devices, source)


def _half(kit, source, devices, name):
    """Half the width of a device that the layout draws as two parallel devices."""
    size = devices[name]
    half = kit.snap(size["w_um"] / 2)
    least = kit.minimum(size["model"])[0]
    uncontacted = half < CONTACTED and abs(half / 0.01 - round(half / 0.01)) > 1e-6
    if abs(2 * half - size["w_um"]) > 1e-6 or half < least or uncontacted:
        raise InputError(source, f"{NAME} {name} is drawn as two halves, so its width must split into two "
                                 f"contacted widths of at least {least:g} um on the grid, not {size['w_um']:g} um")
    return half


class Router:
    """Metal2 tracks at fixed heights, each drawn over the span of the Via1 stacks that land on it.

    A net given two heights lies on the first left of the middle and on the second right of it."""

    def __init__(self, tracks, middle):
        self.tracks = {net: height if isinstance(height, tuple) else (height, height)
                       for net, height in tracks.items()}
        self.middle = middle
        self.spans = {(net, right): [] for net in tracks for right in (False, True)}

    def height(self, draw, net, x):
        return self.tracks[net][draw.x(x) > self.middle]

    def land(self, draw, net, left, right):
        bottom = self.height(draw, net, (left + right) / 2)
        draw.via(1, left, bottom, right, bottom + TRACK)
        self.spans[net, draw.x((left + right) / 2) > self.middle] += [draw.x(left), draw.x(right)]

    def finish(self, draw, full=()):
        for net, (left, right) in self.tracks.items():
            spans = self.spans[net, False] + self.spans[net, True]
            if net in full:
                draw.box("Metal2", 0, left, draw.width, left + TRACK)
            elif left == right and spans:
                draw.box("Metal2", min(spans), left, max(spans), left + TRACK)
            else:
                for side, bottom in ((False, left), (True, right)):
                    if self.spans[net, side]:
                        draw.box("Metal2", min(self.spans[net, side]), bottom, max(self.spans[net, side]),
                                 bottom + TRACK)


def draw(kit, layout, sizes, source):
    """Draw the cell into a layout and return its top cell."""
    devices = sizes.get(NAME)
    common.check(sys.modules[__name__], devices, source)
    for name, size in devices.items():
        if size["fingers"] != 1:
            raise InputError(source, f"{NAME} {name} must have one finger in this layout")
    for first, second in FINGER_PAIRS:
        if devices[first] != devices[second]:
            raise InputError(source, f"{NAME} {first} and {second} are drawn as fingers of one device, "
                                     "so they must be equal")
    outline = efuse_bitcell.sized_frame(kit, sizes, source)
    width = outline.width
    middle = width / 2
    contact = kit.rule("Cnt.a")
    top = layout.create_cell(NAME)

    # Make the device cells
    # Split each matched device into two parallel halves. The MN1 and MN2 halves of 0.25 um lie above the kit's
    # least width and on 10 nm steps, so the PCell still contacts them, on a dogbone, and no interleaving is needed.
    # The tail and the reset NMOS of P and Q split as well, one half on each side, so that both sides carry the same
    # devices. Each side's reset PCell holds half of MN3, MN5 in two fingers and half of MN4.
    inputs = mos(kit, layout, devices["MP2"], _half(kit, source, devices, "MP2"))
    latch_p = mos(kit, layout, devices["MP4"], _half(kit, source, devices, "MP4"))
    latch_n = mos(kit, layout, devices["MN1"], _half(kit, source, devices, "MN1"))
    tail = mos(kit, layout, devices["MP1"], _half(kit, source, devices, "MP1"))
    resets = mos(kit, layout, devices["MN3"], kit.snap(4 * _half(kit, source, devices, "MN3")), 4)
    nor_p = mos(kit, layout, devices["MP6"], kit.snap(2 * devices["MP6"]["w_um"]), 2)
    nor_n = mos(kit, layout, devices["MN7"], kit.snap(2 * devices["MN7"]["w_um"]), 2)

    # Stack the rows and tracks, bottom to top
    # Each pair of tracks swaps its nets in the middle, so both nets of a pair run the same length on each track.
    # SAENb runs between the DOUT pair and the SET pair, because a coupling from DOUT into SET or RESET makes the
    # decision depend on the last one.
    latch_n_bottom = 1.5
    latch_n_top = latch_n_bottom + latch_n.active.height()
    channel = latch_n_top + 0.5
    tracks = {"DOUT": (channel, channel + 0.9), "DOUTb": (channel + 0.9, channel), "SAENb": channel + 1.8,
              "RESET": (channel + 2.4, channel + 3.4), "SET": (channel + 3.4, channel + 2.4)}
    gate_row = channel + 2.97
    latch_p_bottom = channel + 4.3
    latch_p_top = latch_p_bottom + latch_p.active.height()
    side_p_bottom = latch_p_top - nor_p.active.height()
    tail_bottom = latch_p_top - tail.active.height()
    tracks.update({"P": (latch_p_top + 0.45, latch_p_top + 1.05), "Q": (latch_p_top + 1.05, latch_p_top + 0.45),
                   "TAIL": latch_p_top + 1.65})
    input_bottom = latch_p_top + 2.2
    input_top = input_bottom + inputs.active.height()
    tracks.update({"BLb": input_top + 0.45, "BL": input_top + 1.0})
    tap_bottom = input_top + 1.6
    ntap = pcell(kit, layout, "ntap1", {"w": microns(kit.snap(width - 2 * NTAP_INSET)), "l": microns(TAP)})
    buried = ntap.dbbox_per_layer(layout.layer(*kit.layer("nBuLay")))
    height = kit.snap(tap_bottom + buried.top + INSIDE)
    well_bottom = latch_n_top + 1.2
    router = Router(tracks, middle)
    draw = Painter(kit, layout, top, width)

    # Draw the rails and ties
    draw.box("Metal1", 0, 0, width, RAIL)
    draw.box("Metal1", 0, height - RAIL, width, height)
    ptap = pcell(kit, layout, "ptap1", {"w": microns(kit.snap(width - 2 * EDGE)), "l": microns(0.5)})
    draw.place(ptap, EDGE, EDGE)
    draw.box("Metal1", EDGE, RAIL - 0.1, width - EDGE, EDGE + 0.38)
    draw.place(ntap, NTAP_INSET, tap_bottom)
    draw.box("Metal1", NTAP_INSET, tap_bottom + 0.12, width - NTAP_INSET, height - RAIL + 0.1)
    draw.box("NWell", EDGE, well_bottom, width - EDGE, height)

    # Draw the matched rows
    # Order the halves D A B B A D about the middle, all in one orientation with the source on the left.
    half_row = [CENTRE_GAP / 2 + index * PITCH for index in range(MATCHED_ROW // 2)]
    centres = [middle - offset for offset in reversed(half_row)] + [middle + offset for offset in half_row]
    roles = ("dummy", "A", "B", "B", "A", "dummy")
    _input_row(kit, draw, router, inputs, centres, roles, input_bottom, height, contact)
    _latch_rows(kit, draw, router, latch_p, latch_n, inputs, centres, roles, latch_p_bottom, latch_n_bottom,
                input_bottom, gate_row, contact)

    # Draw the left side and mirror it with its nets exchanged
    for mirror in (False, True):
        side = Painter(kit, layout, top, width, mirror)
        net = {name: MIRRORED.get(name, name) if mirror else name for name in MIRRORED}
        _side(side, router, resets, nor_p, nor_n, net, latch_n_bottom, side_p_bottom, gate_row, height, contact)
        _tail(side, router, tail, resets, tail_bottom, latch_n_bottom, height, contact)

    # Swap the nets of each track pair in the middle
    # Take DOUTb under DOUT along the high track, so that it drops on the right, away from the SET drain of the left
    # inner latch half.
    _cross(draw, router, "DOUT", "DOUTb", along_high=True)
    _cross(draw, router, "RESET", "SET")
    _cross(draw, router, "P", "Q")

    # Bring the bit lines down
    for net, span in (("BL", outline.bl), ("BLb", outline.blb)):
        bottom = tracks[net]
        draw.box("Metal3", span[0], bottom, span[1], height)
        draw.via(2, span[0], bottom, span[1], bottom + TRACK)
        router.spans[net, False] += list(span)

    # Lengthen both ends of Q
    router.spans["Q", False].append(min(router.spans["Q", False]) - Q_TRIM)
    router.spans["Q", True].append(max(router.spans["Q", True]) + Q_TRIM)
    router.finish(draw, full=("SAENb",))

    # Label the ports
    dout = router.tracks["DOUT"][0]
    places = {
        "BL": (outline.bl[0], height - 1.0, outline.bl[1], height),
        "BLb": (outline.blb[0], height - 1.0, outline.blb[1], height),
        "SAENb": (0, tracks["SAENb"], 1.0, tracks["SAENb"] + TRACK),
        "DOUT": (middle - 2.0, dout, middle - 1.0, dout + TRACK),
        "VDD": (0, height - RAIL, 1.0, height),
        "VSS": (0, 0, 1.0, RAIL),
    }
    for port in PORTS:
        draw.label(PORT_METALS[port], port, *places[port])

    # Mark the cell boundary
    draw.box("prBoundary.boundary", 0, 0, width, height)
    return top


def _cross(draw, router, rising, falling, along_high=False):
    """Swap two nets between their tracks at the middle: rising climbs on Metal2, falling passes under on Metal1.

    The Metal1 of falling runs along the low track and climbs on the left, or along the high track and drops on the
    right."""
    middle = router.middle
    low, high = router.tracks[rising]
    draw.box("Metal2", middle - 0.15, low, middle + 0.15, high + TRACK)
    router.spans[rising, False].append(middle + 0.15)
    router.spans[rising, True].append(middle - 0.15)
    if along_high:
        draw.box("Metal1", middle + 0.37, low, middle + 0.66, high + TRACK)
        draw.box("Metal1", middle - 0.66, high, middle + 0.66, high + TRACK)
    else:
        draw.box("Metal1", middle - 0.66, low, middle - 0.37, high + TRACK)
        draw.box("Metal1", middle - 0.66, low, middle + 0.66, low + TRACK)
    router.land(draw, falling, middle - 0.66, middle - 0.37)
    router.land(draw, falling, middle + 0.37, middle + 0.66)


def _gate_pad(draw, left, bottom, right, contact_x, contact):
    """A GatPoly pad with one contact centred on contact_x, PAD tall from bottom."""
    draw.box("GatPoly", left, bottom, right, bottom + PAD)
    middle = bottom + PAD / 2
    draw.box("Cont", contact_x - contact / 2, middle - contact / 2, contact_x + contact / 2, middle + contact / 2)


def _gate_stub(draw, router, net, left, pad_bottom, contact):
    """Metal1 from a gate contact on a pad at pad_bottom to the track of its net, above or below."""
    middle = pad_bottom + PAD / 2
    track = router.height(draw, net, left + 0.145)
    bottom = min(middle - contact / 2 - 0.05, track)
    top = max(middle + contact / 2 + 0.05, track + TRACK)
    draw.box("Metal1", left, bottom, left + 0.29, top)
    router.land(draw, net, left, left + 0.29)


def _implant(kit, draw, mos, centres, offset, bottom):
    """One pSD over a PMOS row, which closes the gaps narrower than pSD.b between the PCells' own."""
    top = bottom + mos.active.height()
    left, right = centres[0] - offset, centres[-1] - offset + mos.active.width()
    draw.box("pSD", left - kit.rule("pSD.c"), bottom - kit.rule("pSD.i"), right + kit.rule("pSD.c"),
             top + kit.rule("pSD.i"))


def _input_row(kit, draw, router, mos, centres, roles, bottom, height, contact):
    """The input pair as four halves between two dummies, gates contacted above."""
    offset = (mos.gates[0][0] + mos.gates[0][1]) / 2
    top = bottom + mos.active.height()
    (source_left, source_right), (drain_left, drain_right) = mos.strips[0], mos.strips[-1]
    _implant(kit, draw, mos, centres, offset, bottom)
    for centre, role in zip(centres, roles):
        left = centre - offset
        draw.place(mos.cell, left, bottom)
        gate_left, gate_right = left + mos.gates[0][0], left + mos.gates[0][1]
        _gate_pad(draw, gate_left, top + 0.07, gate_right, centre, contact)

        # Tie a dummy to VDD
        if role == "dummy":
            draw.box("Metal1", left + source_left, top - 0.1, left + drain_right, height - RAIL)
            continue

        # Take the gate to BL or BLb, source to TAIL, drain to P or Q
        net = "BL" if role == "A" else "BLb"
        pad_bottom = top + 0.07 + PAD / 2 - contact / 2 - 0.05
        draw.box("Metal1", centre - 0.15, pad_bottom, centre + 0.15, router.height(draw, net, centre) + TRACK)
        router.land(draw, net, centre - 0.15, centre + 0.15)
        _strip_down(draw, router, "TAIL", left + source_left, left + source_right, bottom)
        _strip_down(draw, router, "P" if role == "A" else "Q", left + drain_left, left + drain_right, bottom)


def _strip_down(draw, router, net, left, right, start):
    """Run a Metal1 strip down from start to a track and land on it."""
    bottom = router.height(draw, net, (left + right) / 2)
    draw.box("Metal1", left, bottom, right, start + 0.1)
    router.land(draw, net, (left + right) / 2 - 0.145, (left + right) / 2 + 0.145)


def _strip_up(draw, router, net, left, right, start):
    """Run a Metal1 strip up from start to a track and land on it."""
    top = router.height(draw, net, (left + right) / 2) + TRACK
    draw.box("Metal1", left, start - 0.1, right, top)
    router.land(draw, net, (left + right) / 2 - 0.145, (left + right) / 2 + 0.145)


def _latch_rows(kit, draw, router, pmos, nmos, inputs, centres, roles, p_bottom, n_bottom, input_bottom, gate_row,
                contact):
    """The cross-coupled pairs as columns of a PMOS half over an NMOS half that share their gate and drain."""
    p_offset = (pmos.gates[0][0] + pmos.gates[0][1]) / 2
    n_offset = (nmos.gates[0][0] + nmos.gates[0][1]) / 2
    input_offset = (inputs.gates[0][0] + inputs.gates[0][1]) / 2
    p_top, n_top = p_bottom + pmos.active.height(), n_bottom + nmos.active.height()
    gate = pmos.gates[0][1] - pmos.gates[0][0]
    _implant(kit, draw, pmos, centres, p_offset, p_bottom)
    for centre, role in zip(centres, roles):
        p_left, n_left = centre - p_offset, centre - n_offset
        draw.place(pmos.cell, p_left, p_bottom)
        draw.place(nmos.cell, n_left, n_bottom)
        p_source, p_drain = pmos.strips[0], pmos.strips[-1]
        n_source, n_drain = nmos.strips[0], nmos.strips[-1]

        # Tie the PMOS dummy to VDD above and the NMOS dummy to VSS below
        if role == "dummy":
            _gate_pad(draw, centre - 0.15, p_top + 0.07, centre + 0.15, centre, contact)
            input_left = centre - input_offset
            draw.box("Metal1", min(p_left + p_source[0], input_left + inputs.strips[0][0]), p_top - 0.1,
                     max(p_left + p_drain[1], input_left + inputs.strips[-1][1]), input_bottom + 0.1)
            _gate_pad(draw, centre - 0.15, n_bottom - 0.1 - PAD, centre + 0.15, centre, contact)
            draw.box("Metal1", n_left + n_source[0], RAIL - 0.1, n_left + n_drain[1], n_bottom + 0.1)
            continue

        # Contact the shared gate on its left
        draw.box("GatPoly", centre - gate / 2, n_top, centre + gate / 2, p_bottom)
        pad_left = centre - 0.55
        _gate_pad(draw, pad_left, gate_row, centre + gate / 2, pad_left + 0.15, contact)
        gate_net, drain_net = ("SET", "RESET") if role == "A" else ("RESET", "SET")
        _gate_stub(draw, router, gate_net, pad_left, gate_row, contact)

        # Join the drains
        drain_left = min(p_left + p_drain[0], n_left + n_drain[0])
        drain_right = max(p_left + p_drain[1], n_left + n_drain[1])
        draw.box("Metal1", drain_left, n_top - 0.1, drain_right, p_bottom + 0.1)
        router.land(draw, drain_net, (drain_left + drain_right) / 2 - 0.145, (drain_left + drain_right) / 2 + 0.145)

        # Take the sources to P or Q and VSS
        _strip_up(draw, router, "P" if role == "A" else "Q", p_left + p_source[0], p_left + p_source[1], p_top)
        draw.box("Metal1", n_left + n_source[0], RAIL - 0.1, n_left + n_source[1], n_bottom + 0.1)


def _side(draw, router, resets, nor_p, nor_n, net, n_bottom, p_bottom, gate_row, height, contact):
    """One NOR gate of the latch and the reset NMOS on its side, drawn for the left and mirrored."""
    n_top = n_bottom + nor_n.active.height()
    nor_p_top = p_bottom + nor_p.active.height()
    x = NOR_X
    first, second = nor_p.gates

    # Place the NOR gate
    draw.place(nor_p.cell, x, p_bottom)
    draw.place(nor_n.cell, x, n_bottom)
    for left, right in nor_p.gates:
        draw.box("GatPoly", x + left, n_top, x + right, p_bottom)
    p_strips, n_strips = nor_p.strips, nor_n.strips
    draw.box("Metal1", x + p_strips[0][0], nor_p_top - 0.1, x + p_strips[0][1], height - RAIL)
    for left, right in (n_strips[0], n_strips[-1]):
        draw.box("Metal1", x + left, RAIL - 0.1, x + right, n_bottom + 0.1)

    # Join the output drains
    bar = p_bottom - 0.55
    out_left, out_right = x + p_strips[-1][0], x + p_strips[-1][1]
    mid_left, mid_right = x + n_strips[1][0], x + n_strips[1][1]
    draw.box("Metal1", out_left, bar, out_right, p_bottom + 0.1)
    draw.box("Metal1", mid_left, bar, out_right, bar + 0.2)
    draw.box("Metal1", mid_left, n_top - 0.1, mid_right, bar + 0.2)
    router.land(draw, net["DOUT"], (mid_left + mid_right) / 2 - 0.145, (mid_left + mid_right) / 2 + 0.145)

    # Contact the gates outside the device
    outer = x + first[0] - 0.64
    _gate_pad(draw, outer, gate_row, x + first[1], outer + 0.15, contact)
    _gate_stub(draw, router, net["RESET"], outer, gate_row, contact)
    inner = x + second[1] + 0.2
    _gate_pad(draw, x + second[0], gate_row, inner + 0.3, inner + 0.145, contact)
    _gate_stub(draw, router, net["DOUTb"], inner, gate_row, contact)

    # Place the reset NMOS
    # Its strips are P, VSS, RESET, VSS and Q from the outside in. A poly bar above the device joins the gates,
    # high enough that its contact keeps clear of the strips.
    x = RESET_X
    draw.place(resets.cell, x, n_bottom)
    bar = n_top + 0.3
    for left, right in resets.gates:
        draw.box("GatPoly", x + left, n_top, x + right, bar)
    draw.box("GatPoly", x + resets.gates[0][0], bar, x + resets.gates[-1][1], bar + PAD)
    strips = resets.strips
    saenb = x + (strips[3][0] + strips[3][1]) / 2
    draw.box("Cont", saenb - contact / 2, bar + PAD / 2 - contact / 2, saenb + contact / 2, bar + PAD / 2 + contact / 2)
    draw.box("Metal1", saenb - 0.145, bar + 0.02, saenb + 0.145, router.height(draw, "SAENb", saenb) + TRACK)
    router.land(draw, "SAENb", saenb - 0.145, saenb + 0.145)
    for left, right in (strips[1], strips[3]):
        draw.box("Metal1", x + left, RAIL - 0.1, x + right, n_bottom + 0.1)
    _strip_up(draw, router, net["P"], x + strips[0][0], x + strips[0][1], n_top)
    _strip_up(draw, router, net["RESET"], x + strips[2][0], x + strips[2][1], n_top)
    _strip_up(draw, router, net["Q"], x + strips[4][0], x + strips[4][1], n_top)


def _tail(draw, router, mos, resets, bottom, n_bottom, height, contact):
    """Half the tail PMOS beside the latch row: drain up to TAIL, source up to VDD, gate down to SAENb."""
    x = TAIL_X
    top = bottom + mos.active.height()
    draw.place(mos.cell, x, bottom)
    source, drain = mos.strips[0], mos.strips[-1]
    draw.box("Metal1", x + source[0], top - 0.1, x + source[1], height - RAIL)
    _strip_up(draw, router, "TAIL", x + drain[0], x + drain[1], top)

    # Reach the SAENb stub of the reset NMOS
    strip = resets.strips[3]
    stub = RESET_X + (strip[0] + strip[1]) / 2
    gate_left, gate_right = x + mos.gates[0][0], x + mos.gates[0][1]
    draw.box("GatPoly", gate_left, bottom - 0.46, gate_right, bottom)
    _gate_pad(draw, gate_left, bottom - 0.53, stub + 0.145 + 0.075, stub, contact)
    draw.box("Metal1", stub - 0.145, n_bottom + resets.active.height() + 0.32, stub + 0.145, bottom - 0.2)
