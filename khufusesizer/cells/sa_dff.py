# sa_dff

import math
import sys
from dataclasses import dataclass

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

# Devices whose finger count the layout draws; every other device has one finger
FINGERED = ("MP2", "MP3")

# Cell frame, um. bl_column takes EDGE for its well edges.
RAIL = 0.6
EDGE = 0.35
PTAP = 0.5
TAP = 0.6
INSIDE = 0.3

# Reach of the gate pads beside a part, from its gate, um
NOR_REACH = 0.64
LATCH_REACH = 0.55

# Crossings of track pairs take this much either side of the middle, um
CROSSING = 0.66

# Gap from the tail's active down to the top of the SAENb stub under it, um
TAIL_STUB = 0.2

# The PCell leaves out the contacts of a finger narrower than this that is no whole number of 10 nm
CONTACTED = 0.3

# Matched rows about the middle: a dummy at each end and one in the middle, which gives every half the same neighbours
ROLES = ("dummy", "A", "B", "middle", "B", "A", "dummy")

# Mirror of each side's nets on the other side
MIRRORED = {"RESET": "SET", "SET": "RESET", "DOUT": "DOUTb", "DOUTb": "DOUT", "P": "Q", "Q": "P",
            "P_INPUT": "Q_INPUT", "Q_INPUT": "P_INPUT"}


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


def _input_half(kit, source, devices, name):
    """Width and finger count of each half of an input device, which holds half the sizes' fingers, or one."""
    size = devices[name]
    if size["fingers"] > 1 and size["fingers"] % 2:
        raise InputError(source, f"{NAME} {name} is drawn as two halves, so it must have one finger or an even "
                                 f"count, not {size['fingers']}")
    fingers = max(1, size["fingers"] // 2)
    finger = kit.snap(size["w_um"] / (2 * fingers))
    least, most = kit.minimum(size["model"])[0], kit.maximum(size["model"])[0]
    uncontacted = finger < CONTACTED and abs(finger / 0.01 - round(finger / 0.01)) > 1e-6
    if abs(2 * fingers * finger - size["w_um"]) > 1e-6 or not least <= finger <= most or uncontacted:
        raise InputError(source, f"{NAME} {name} is drawn as two halves of {fingers} finger"
                                 f"{'s' if fingers > 1 else ''} each, so {size['w_um']:g} um must split into "
                                 f"{2 * fingers} contacted fingers of {least:g} to {most:g} um on the grid")
    return kit.snap(fingers * finger), fingers


def input_fingers(kit, model, width):
    """Fewest fingers that give an input device of this width fingers the kit allows: one, or an even count."""
    most = kit.maximum(model)[0]
    if width <= most + 1e-9:
        return 1
    return 2 * math.ceil(width / (2 * most) - 1e-9)


def _up(value, step=0.05):
    """A length rounded up to a step."""
    return math.ceil(value / step - 1e-6) * step


@dataclass(frozen=True)
class Rules:
    """Spacings of the floorplan, from the kit's rules, um."""

    metal: float
    active: float
    contact: float
    pad: float
    via: float
    track: float
    track_space: float
    poly_to_active: float

    @property
    def track_pitch(self):
        return self.track + self.track_space


def rules(kit):
    track = _up(kit.rule("V1.a") + 2 * kit.rule("V1.c1"))
    return Rules(metal=kit.rule("M1.b"), active=kit.rule("Act.b"), contact=kit.rule("Cnt.a"),
                 pad=kit.rule("Cnt.a") + 2 * kit.rule("Cnt.d"), via=kit.rule("V1.a") + 2 * kit.rule("V1.c1"),
                 track=track, track_space=max(kit.rule("M2.b"), track), poly_to_active=kit.rule("Gat.d"))


class Router:
    """Metal2 tracks at fixed heights, each drawn over the span of the Via1 stacks that land on it.

    A net given two heights lies on the first left of the middle and on the second right of it."""

    def __init__(self, tracks, middle, track):
        self.tracks = {net: height if isinstance(height, tuple) else (height, height)
                       for net, height in tracks.items()}
        self.middle = middle
        self.track = track
        self.spans = {(net, right): [] for net in tracks for right in (False, True)}

    def height(self, draw, net, x):
        return self.tracks[net][draw.x(x) > self.middle]

    def land(self, draw, net, left, right):
        bottom = self.height(draw, net, (left + right) / 2)
        draw.via(1, left, bottom, right, bottom + self.track)
        self.spans[net, draw.x((left + right) / 2) > self.middle] += [draw.x(left), draw.x(right)]

    def finish(self, draw, full=()):
        for net, (left, right) in self.tracks.items():
            spans = self.spans[net, False] + self.spans[net, True]
            if net in full:
                draw.box("Metal2", 0, left, draw.width, left + self.track)
            elif left == right and spans:
                draw.box("Metal2", min(spans), left, max(spans), left + self.track)
            else:
                for side, bottom in ((False, left), (True, right)):
                    if self.spans[net, side]:
                        draw.box("Metal2", min(self.spans[net, side]), bottom, max(self.spans[net, side]),
                                 bottom + self.track)


@dataclass(frozen=True)
class Parts:
    """PCells of the cell's devices, each as drawn: halves of the matched and tail devices, fingers of the rest."""

    inputs: object
    latch_p: object
    latch_n: object
    tail: object
    resets: object
    nor_p: object
    nor_n: object


def _parts(kit, layout, devices, source):
    for name, size in devices.items():
        if name not in FINGERED and size["fingers"] != 1:
            raise InputError(source, f"{NAME} {name} must have one finger in this layout")
    for first, second in FINGER_PAIRS:
        if devices[first] != devices[second]:
            raise InputError(source, f"{NAME} {first} and {second} are drawn as fingers of one device, "
                                     "so they must be equal")

    # Split each matched device into two parallel halves
    # The MN1 and MN2 halves of 0.25 um lie above the kit's least width and on 10 nm steps, so the PCell still
    # contacts them, on a dogbone. The tail and the reset NMOS of P and Q split as well, one half on each side, so
    # that both sides carry the same devices. Each side's reset PCell holds half of MN3, MN5 in two fingers and half
    # of MN4.
    width, fingers = _input_half(kit, source, devices, "MP2")
    return Parts(
        inputs=mos(kit, layout, devices["MP2"], width, fingers),
        latch_p=mos(kit, layout, devices["MP4"], _half(kit, source, devices, "MP4")),
        latch_n=mos(kit, layout, devices["MN1"], _half(kit, source, devices, "MN1")),
        tail=mos(kit, layout, devices["MP1"], _half(kit, source, devices, "MP1")),
        resets=mos(kit, layout, devices["MN3"], kit.snap(4 * _half(kit, source, devices, "MN3")), 4),
        nor_p=mos(kit, layout, devices["MP6"], kit.snap(2 * devices["MP6"]["w_um"]), 2),
        nor_n=mos(kit, layout, devices["MN7"], kit.snap(2 * devices["MN7"]["w_um"]), 2))


def centre_of(span):
    return (span[0] + span[1]) / 2


def centre(part):
    """x of a PCell's middle, between its first gate's left and its last gate's right, in its own um."""
    return (part.gates[0][0] + part.gates[-1][1]) / 2


@dataclass(frozen=True)
class Columns:
    """x of the left side's parts and the pitches of the matched rows, um."""

    nor: float
    reset: float
    tail: float
    latch_pitch: float
    input_pitch: float


def _columns(kit, parts, spacing, width, origin):
    """Place the left side's parts from the edge inwards and the matched rows about the middle."""
    middle = width / 2
    via_overhang = (spacing.via - parts.tail.strip) / 2

    # Stand the NOR gate's outer pad half a metal space in from the edge
    nor = EDGE + spacing.metal / 2 + NOR_REACH - parts.nor_p.gates[0][0]

    # Put the reset NMOS beside the NOR gate, where its P strip, which climbs past the NOR PMOS, clears the NOR's
    # inner gate stub and PMOS output strip
    inner_stub = nor + parts.nor_p.gates[1][1] + 0.2 + spacing.via
    reset = max(nor + parts.nor_n.active.right + spacing.active,
                inner_stub + spacing.metal - parts.resets.strips[0][0],
                nor + parts.nor_p.strips[-1][1] + spacing.metal - parts.resets.strips[0][0])

    # Centre the tail half between the reset's P and Q strips, which climb through the PMOS row on either side of it
    left = reset + parts.resets.strips[0][1] + spacing.metal + via_overhang - parts.tail.strips[0][0]
    right = reset + parts.resets.strips[4][0] - spacing.metal - parts.tail.strips[-1][1]
    if left > right + 1e-6:
        raise InputError(origin, f"{NAME} MP1 is {parts.tail.active.width():.2f} um across, too wide to stand "
                                 f"between the reset NMOS's climbing strips ({right - left:.2f} um short)")
    tail = kit.snap((left + right) / 2)

    # Space the latch columns by their widths, their gate pads and the crossings of the tracks between them
    p_offset, n_offset = centre(parts.latch_p), centre(parts.latch_n)
    drain_right = max(parts.latch_p.strips[-1][1] - p_offset, parts.latch_n.strips[-1][1] - n_offset)
    drain_left = min(parts.latch_p.strips[-1][0] - p_offset, parts.latch_n.strips[-1][0] - n_offset)
    drain_via = (drain_left + drain_right) / 2 + spacing.via / 2
    source = centre_of(parts.latch_p.strips[0]) - p_offset
    least_latch = kit.snap(max(
        max(parts.latch_p.active.width(), parts.latch_n.active.width()) + spacing.active,
        max(drain_right, drain_via) + spacing.metal + LATCH_REACH,
        CROSSING + spacing.metal + LATCH_REACH,
        CROSSING + spacing.metal - source + spacing.via / 2,
        drain_via + CROSSING + spacing.metal))
    beside = max(reset + parts.resets.active.right + spacing.active,
                 reset + parts.resets.strips[4][1] + spacing.metal)
    most_latch = (middle - max(p_offset, n_offset) - beside) / 3
    if least_latch > most_latch + 1e-6:
        raise InputError(origin, f"{NAME} latch rows of {7 * least_latch:.2f} um do not fit beside the NOR gates "
                                 f"and reset NMOS in a {width:g} um pitch ({3 * (least_latch - most_latch):.2f} um "
                                 "short)")

    # Space the input halves by their width, and keep the drain of each inner half clear of the crossing of P and Q
    inputs = parts.inputs
    offset = centre(inputs)
    outer_strip = inputs.strips[-1][1] - offset + via_overhang
    least_input = kit.snap(max(inputs.active.width() + spacing.active, outer_strip + CROSSING + spacing.metal))
    riser = tail + parts.tail.strips[0][1] + spacing.metal
    most_input = (middle - offset + inputs.strips[0][0] - riser) / 3
    if least_input > most_input + 1e-6:
        raise InputError(origin, f"{NAME} MP2 halves of {inputs.active.width():.2f} um across make an input row "
                                 f"wider than the {width:g} um pitch leaves between the tail's VDD strips "
                                 f"({3 * (least_input - most_input):.2f} um short)")

    return Columns(nor=kit.snap(nor), reset=kit.snap(reset), tail=tail, latch_pitch=least_latch,
                   input_pitch=least_input)


def _pad_lift(kit, spacing, part, contact_x):
    """Height of a gate pad's bottom above the active top, so that the Metal1 up from its contact clears the strips."""
    half = spacing.track / 2
    clearance = min(abs(contact_x - (left + right) / 2) - (right - left) / 2 - half for left, right in part.strips)
    if clearance >= spacing.metal - 1e-6:
        return spacing.poly_to_active
    return _up(spacing.metal + kit.rule("M1.c1") - kit.rule("Cnt.d"), kit.grid)


def draw(kit, layout, sizes, source):
    """Draw the cell into a layout and return its top cell."""
    devices = sizes.get(NAME)
    common.check(sys.modules[__name__], devices, source)
    parts = _parts(kit, layout, devices, source)
    outline = efuse_bitcell.sized_frame(kit, sizes, source)
    width = outline.width
    middle = width / 2
    spacing = rules(kit)
    columns = _columns(kit, parts, spacing, width, source)
    track, pitch = spacing.track, spacing.track_pitch
    top = layout.create_cell(NAME)

    # Stack the rows and tracks, bottom to top
    # Each pair of tracks swaps its nets in the middle, so both nets of a pair run the same length on each track.
    # SAENb runs between the DOUT pair and the SET pair, because a coupling from DOUT into SET or RESET makes the
    # decision depend on the last one. The gate pads of the latch columns lie between RESET and SET.
    ptap_top = EDGE + PTAP
    latch_n_bottom = kit.snap(ptap_top + 2 * spacing.poly_to_active + spacing.pad)
    latch_n_top = latch_n_bottom + parts.latch_n.active.height()
    channel = latch_n_top + 0.5
    tracks = {"DOUT": (channel, channel + 1.5 * pitch), "DOUTb": (channel + 1.5 * pitch, channel),
              "SAENb": channel + 3 * pitch}
    reset_low = channel + 4 * pitch
    gate_row = kit.snap(reset_low + track + 0.27)
    reset_high = kit.snap(gate_row + spacing.pad + 0.13)
    tracks.update({"RESET": (reset_low, reset_high), "SET": (reset_high, reset_low)})

    # Raise the PMOS rows for a tail taller than the latch PMOS
    # The tail hangs from the latch row's top over the reset NMOS, whose SAENb stub climbs to the SAENb track under
    # the tail's drain. The tail's own SAENb stub must cover it, or the drain lands on SAENb.
    latch_p_bottom = reset_high + track + pitch
    tail_floor = tracks["SAENb"] + track + TAIL_STUB
    latch_p_bottom = max(latch_p_bottom,
                         kit.snap(tail_floor + parts.tail.active.height() - parts.latch_p.active.height()))
    latch_p_top = latch_p_bottom + parts.latch_p.active.height()
    side_p_bottom = latch_p_top - parts.nor_p.active.height()
    tail_bottom = latch_p_top - parts.tail.active.height()
    upper = latch_p_top + 0.45
    twisted = 2 * (track + kit.rule("M3.b"))
    latch_high = upper + twisted
    input_low = latch_high + pitch
    input_high = input_low + twisted
    tracks.update({"P": (upper, latch_high), "Q": (latch_high, upper),
                   "P_INPUT": (input_high, input_low), "Q_INPUT": (input_low, input_high),
                   "TAIL": input_high + pitch})
    input_bottom = input_high + pitch + track + 0.25
    input_top = input_bottom + parts.inputs.active.height()
    lift = _pad_lift(kit, spacing, parts.inputs, centre(parts.inputs))
    bit_low = input_top + lift + spacing.pad + 0.08
    bit_high = bit_low + 2 * (track + kit.rule("M3.b"))
    tracks.update({"BL": (bit_high, bit_low), "BLb": (bit_low, bit_high)})
    tap_bottom = bit_high + track + 0.3
    ntap_inset = kit.rule("NBL.b")
    ntap = pcell(kit, layout, "ntap1", {"w": microns(kit.snap(width - 2 * ntap_inset)), "l": microns(TAP)})
    buried = ntap.dbbox_per_layer(layout.layer(*kit.layer("nBuLay")))
    height = kit.snap(tap_bottom + buried.top + INSIDE)
    well_bottom = latch_n_top + 1.2
    router = Router(tracks, middle, track)
    draw = Painter(kit, layout, top, width)

    # Draw the rails and ties
    draw.box("Metal1", 0, 0, width, RAIL)
    draw.box("Metal1", 0, height - RAIL, width, height)
    ptap = pcell(kit, layout, "ptap1", {"w": microns(kit.snap(width - 2 * EDGE)), "l": microns(PTAP)})
    draw.place(ptap, EDGE, EDGE)
    draw.box("Metal1", EDGE, RAIL - 0.1, width - EDGE, EDGE + 0.38)
    draw.place(ntap, ntap_inset, tap_bottom)
    draw.box("Metal1", ntap_inset, tap_bottom + 0.12, width - ntap_inset, height - RAIL + 0.1)
    draw.box("NWell", EDGE, well_bottom, width - EDGE, height)

    # Draw the matched rows
    # Order the halves D A B D B A D about the middle, all in one orientation with the source on the left.
    input_centres = [middle + index * columns.input_pitch for index in range(-3, 4)]
    latch_centres = [middle + index * columns.latch_pitch for index in range(-3, 4)]
    _input_row(kit, draw, router, spacing, parts.inputs, input_centres, input_bottom, lift, height)
    _latch_rows(kit, draw, router, spacing, parts, latch_centres, latch_p_bottom, latch_n_bottom, gate_row,
                columns.tail)
    rows = _matched_rows(parts, spacing, input_centres, latch_centres, input_bottom, lift, latch_p_bottom,
                         latch_n_bottom)

    # Draw the left side and mirror it with its nets exchanged
    # The reset NMOS's Q strip joins Q's two tracks, the input row's above the latch row's. P's two are joined just
    # outside the outermost strips that land on them, on either side.
    joint = _joint(kit, parts, spacing, columns, middle, source)
    for mirror in (False, True):
        side = Painter(kit, layout, top, width, mirror)
        net = {name: MIRRORED.get(name, name) if mirror else name for name in MIRRORED}
        _side(side, router, spacing, parts, columns, net, latch_n_bottom, side_p_bottom, gate_row, height)
        _tail(side, router, spacing, parts, columns, tail_bottom, latch_n_bottom, height)
        _join(side, router, spacing, (net["P"], net["P_INPUT"]), joint)

    # Swap the nets of each track pair in the middle
    # Take DOUTb under DOUT along the high track, so that it drops on the right, away from the SET drain of the left
    # inner latch half.
    _cross(draw, router, "DOUT", "DOUTb", along_high=True)
    _cross(draw, router, "RESET", "SET")
    _twist(draw, router, "Q", "P")
    _twist(draw, router, "P_INPUT", "Q_INPUT")
    _twist(draw, router, "BL", "BLb")

    # Bring the bit lines down
    # Both bit lines run from the outer edge of one Metal3 column to the outer edge of the other, so that each
    # spends the same length on each track.
    for net, span in (("BL", outline.bl), ("BLb", outline.blb)):
        bottom = router.height(draw, net, (span[0] + span[1]) / 2)
        draw.box("Metal3", span[0], bottom, span[1], height)
        draw.via(2, span[0], bottom, span[1], bottom + track)
    for net in ("BL", "BLb"):
        router.spans[net, False].append(min(outline.bl[0], outline.blb[0]))
        router.spans[net, True].append(max(outline.bl[1], outline.blb[1]))
    router.finish(draw, full=("SAENb",))

    # Block metal fill over the matched rows
    # The kit's filler honours NoMetFiller on Metal1 to Metal5, and Magic reads it as a comment. Magic reads the
    # kit's nofill layers as obstructions that shield what lies under and beside them, which took 10 to 30% off the
    # extracted capacitance of BL, P, Q and TAIL, so the cell draws none. No Activ or GatPoly fill fits here anyway,
    # because the filler's squares of 3.4 um keep 1.1 um from any GatPoly or Cont.
    for box in rows:
        draw.box("NoMetFiller", *box)

    # Label the ports
    dout = router.tracks["DOUT"][0]
    places = {
        "BL": (outline.bl[0], height - 1.0, outline.bl[1], height),
        "BLb": (outline.blb[0], height - 1.0, outline.blb[1], height),
        "SAENb": (0, tracks["SAENb"], 1.0, tracks["SAENb"] + track),
        "DOUT": (middle - 2.0, dout, middle - 1.0, dout + track),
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
    middle, track = router.middle, router.track
    low, high = router.tracks[rising]
    draw.box("Metal2", middle - 0.15, low, middle + 0.15, high + track)
    router.spans[rising, False].append(middle + 0.15)
    router.spans[rising, True].append(middle - 0.15)
    inner = CROSSING - draw.kit.snap(router.track - 0.01)
    if along_high:
        draw.box("Metal1", middle + inner, low, middle + CROSSING, high + track)
        draw.box("Metal1", middle - CROSSING, high, middle + CROSSING, high + track)
    else:
        draw.box("Metal1", middle - CROSSING, low, middle - inner, high + track)
        draw.box("Metal1", middle - CROSSING, low, middle + CROSSING, low + track)
    router.land(draw, falling, middle - CROSSING, middle - inner)
    router.land(draw, falling, middle + inner, middle + CROSSING)


def _twist(draw, router, falling, rising):
    """Swap two nets between their tracks at the middle with neither on Metal2 there, so both keep the same Metal2.

    Falling, high on the left, steps down on Metal3 and rising, low on the left, steps up on Metal4, each through the
    height midway between the tracks, where the two pass one over the other."""
    kit, middle, track = draw.kit, router.middle, router.track
    inner = CROSSING - kit.snap(track - 0.01)
    low, high = router.tracks[rising]
    between = (low + high) / 2
    left, right = (middle - CROSSING, middle - inner), (middle + inner, middle + CROSSING)

    # Land both nets on both sides, each rising pad grown outwards to the least Metal3 area
    grown = kit.snap(max(0.0, kit.rule("M3.d") / track - (CROSSING - inner)))
    for net, (first, second) in ((falling, (high, low)), (rising, (low, high))):
        for (start, end), bottom, side in ((left, first, False), (right, second, True)):
            draw.via(2, start, bottom, end, bottom + track)
            router.spans[net, side] += [start, end]
            draw.box("Metal3", start - (0 if side else grown), bottom, end + (grown if side else 0),
                     bottom + track)
            if net == rising:
                draw.via(3, start, bottom, end, bottom + track)

    # Step falling down on Metal3 and rising up on Metal4
    for layer, (first, second) in (("Metal3", (high, low)), ("Metal4", (low, high))):
        draw.box(layer, left[0], min(first, between), left[1], max(first, between) + track)
        draw.box(layer, left[0], between, right[1], between + track)
        draw.box(layer, right[0], min(second, between), right[1], max(second, between) + track)


def _gate_pad(draw, spacing, left, bottom, right, contact_x):
    """A GatPoly pad with one contact centred on contact_x, one pad tall from bottom."""
    contact = spacing.contact
    draw.box("GatPoly", left, bottom, right, bottom + spacing.pad)
    middle = bottom + spacing.pad / 2
    draw.box("Cont", contact_x - contact / 2, middle - contact / 2, contact_x + contact / 2, middle + contact / 2)


def _gate_stub(draw, router, spacing, net, left, pad_bottom):
    """Metal1 from a gate contact on a pad at pad_bottom to the track of its net, above or below."""
    middle = pad_bottom + spacing.pad / 2
    width = spacing.via
    track = router.height(draw, net, left + width / 2)
    bottom = min(middle - spacing.contact / 2 - 0.05, track)
    top = max(middle + spacing.contact / 2 + 0.05, track + router.track)
    draw.box("Metal1", left, bottom, left + width, top)
    router.land(draw, net, left, left + width)


def _implant(kit, draw, part, centres, offset, bottom):
    """One pSD over a PMOS row, which closes the gaps narrower than pSD.b between the PCells' own."""
    top = bottom + part.active.height()
    left, right = centres[0] - offset, centres[-1] - offset + part.active.width()
    draw.box("pSD", left - kit.rule("pSD.c"), bottom - kit.rule("pSD.i"), right + kit.rule("pSD.c"),
             top + kit.rule("pSD.i"))


def _input_row(kit, draw, router, spacing, part, centres, bottom, lift, height):
    """The input pair as four halves between three dummies, gates joined and contacted above.

    Each half's strips alternate source and drain from the left, so a half of two fingers has a source at each end."""
    offset = centre(part)
    top = bottom + part.active.height()
    pad_bottom = top + lift
    _implant(kit, draw, part, centres, offset, bottom)
    for middle, role in zip(centres, ROLES):
        left = middle - offset
        draw.place(part.cell, left, bottom)
        gate_left, gate_right = left + part.gates[0][0], left + part.gates[-1][1]
        if lift > spacing.poly_to_active:
            for gate in part.gates:
                draw.box("GatPoly", left + gate[0], top, left + gate[1], pad_bottom + spacing.pad)
        pad_left = min(gate_left, middle - spacing.pad / 2)
        pad_right = max(gate_right, middle + spacing.pad / 2)
        _gate_pad(draw, spacing, pad_left, pad_bottom, pad_right, middle)

        # Tie a dummy's gate, source and drain to VDD
        if role in ("dummy", "middle"):
            draw.box("Metal1", left + part.strips[0][0], top - 0.1, left + part.strips[-1][1], height - RAIL)
            continue

        # Take the gate to BL or BLb, sources to TAIL, drains to P or Q
        net = "BL" if role == "A" else "BLb"
        contact_bottom = pad_bottom + spacing.pad / 2 - spacing.contact / 2 - kit.rule("M1.c1")
        draw.box("Metal1", middle - 0.15, contact_bottom, middle + 0.15,
                 router.height(draw, net, middle) + router.track)
        router.land(draw, net, middle - 0.15, middle + 0.15)
        for index, (strip_left, strip_right) in enumerate(part.strips):
            drain = "P_INPUT" if role == "A" else "Q_INPUT"
            _strip_down(draw, router, "TAIL" if index % 2 == 0 else drain, left + strip_left, left + strip_right,
                        bottom)


def _strip_down(draw, router, net, left, right, start):
    """Run a Metal1 strip down from start to a track and land on it."""
    bottom = router.height(draw, net, (left + right) / 2)
    draw.box("Metal1", left, bottom, right, start + 0.1)
    router.land(draw, net, (left + right) / 2 - 0.145, (left + right) / 2 + 0.145)


def _joint(kit, parts, spacing, columns, middle, origin):
    """x of the Metal1 that joins P's two tracks on the left, and on the right in mirror: clear of the outermost input
    drain and latch source on both sides and of the reset NMOS's Q strip."""
    clear = spacing.via + spacing.metal
    drains = [centre_of(strip) - centre(parts.inputs) for strip in parts.inputs.strips[1::2]]
    source = centre_of(parts.latch_p.strips[0]) - centre(parts.latch_p)
    joint = kit.snap(min(middle - 2 * columns.input_pitch + min(drains), middle - 2 * columns.input_pitch - max(drains),
                         middle - 2 * columns.latch_pitch + source, middle - 2 * columns.latch_pitch - source) - clear)
    reset_q = columns.reset + centre_of(parts.resets.strips[4])
    if joint < reset_q + clear - 1e-6:
        raise InputError(origin, f"{NAME} leaves no room between the reset NMOS and the matched rows to join the "
                                 f"input row's P track to the latch row's ({reset_q + clear - joint:.2f} um short)")
    return joint


def _join(draw, router, spacing, nets, x):
    """Join two tracks of one net with Metal1 centred on x."""
    left, right = x - spacing.via / 2, x + spacing.via / 2
    heights = [router.height(draw, net, x) for net in nets]
    draw.box("Metal1", left, min(heights), right, max(heights) + router.track)
    for net in nets:
        router.land(draw, net, left, right)


def _strip_up(draw, router, nets, left, right, start):
    """Run a Metal1 strip up from start to the highest of some tracks and land on each."""
    middle = (left + right) / 2
    top = max(router.height(draw, net, middle) for net in nets) + router.track
    draw.box("Metal1", left, start - 0.1, right, top)
    for net in nets:
        router.land(draw, net, middle - 0.145, middle + 0.145)


def _latch_rows(kit, draw, router, spacing, parts, centres, p_bottom, n_bottom, gate_row, tail_x):
    """The cross-coupled pairs as columns of a PMOS half over an NMOS half that share their gate and drain."""
    pmos, nmos = parts.latch_p, parts.latch_n
    p_offset, n_offset = centre(pmos), centre(nmos)
    p_top, n_top = p_bottom + pmos.active.height(), n_bottom + nmos.active.height()
    gate = pmos.gates[0][1] - pmos.gates[0][0]
    poly = draw.index("GatPoly")
    _implant(kit, draw, pmos, centres, p_offset, p_bottom)
    for middle, role in zip(centres, ROLES):
        p_left, n_left = middle - p_offset, middle - n_offset
        p_source, p_drain = pmos.strips[0], pmos.strips[-1]
        n_source, n_drain = nmos.strips[0], nmos.strips[-1]

        # Fill the middle with one poly line at the columns' pitch
        if role == "middle":
            draw.box("GatPoly", middle - gate / 2, n_bottom + nmos.cell.dbbox_per_layer(poly).bottom,
                     middle + gate / 2, p_bottom + pmos.cell.dbbox_per_layer(poly).top)
            continue
        draw.place(pmos.cell, p_left, p_bottom)
        draw.place(nmos.cell, n_left, n_bottom)

        # Tie the NMOS dummy to VSS below and the PMOS dummy, on Metal2 through the PMOS row, to the tail's VDD strip
        # The PMOS dummy's gate pad lies below its row, so that nothing of the dummy climbs towards P and Q.
        if role == "dummy":
            pad_bottom = p_bottom - spacing.poly_to_active - spacing.pad
            _gate_pad(draw, spacing, middle - 0.15, pad_bottom, middle + 0.15, middle)
            draw.box("Metal1", p_left + p_source[0],
                     pad_bottom + spacing.pad / 2 - spacing.contact / 2 - kit.rule("M1.c1"), p_left + p_drain[1], p_top)
            _gate_pad(draw, spacing, middle - 0.15, n_bottom - spacing.poly_to_active - spacing.pad, middle + 0.15,
                      middle)
            draw.box("Metal1", n_left + n_source[0], RAIL - 0.1, n_left + n_drain[1], n_bottom + 0.1)
            strip = tail_x + (parts.tail.strips[0][0] + parts.tail.strips[0][1]) / 2
            strip = strip if middle < router.middle else draw.width - strip
            bottom, top = p_top - spacing.via - 0.05, p_top - 0.05
            for x in (strip, middle):
                draw.via(1, x - spacing.via / 2, bottom, x + spacing.via / 2, top)
            draw.box("Metal2", min(strip, middle), bottom, max(strip, middle), top)
            continue

        # Contact the shared gate on its left
        draw.box("GatPoly", middle - gate / 2, n_top, middle + gate / 2, p_bottom)
        pad_left = middle - LATCH_REACH
        _gate_pad(draw, spacing, pad_left, gate_row, middle + gate / 2, pad_left + 0.15)
        gate_net, drain_net = ("SET", "RESET") if role == "A" else ("RESET", "SET")
        _gate_stub(draw, router, spacing, gate_net, pad_left, gate_row)

        # Join the drains
        drain_left = min(p_left + p_drain[0], n_left + n_drain[0])
        drain_right = max(p_left + p_drain[1], n_left + n_drain[1])
        draw.box("Metal1", drain_left, n_top - 0.1, drain_right, p_bottom + 0.1)
        router.land(draw, drain_net, (drain_left + drain_right) / 2 - 0.145, (drain_left + drain_right) / 2 + 0.145)

        # Take the sources to P or Q and VSS
        _strip_up(draw, router, ("P" if role == "A" else "Q",), p_left + p_source[0], p_left + p_source[1], p_top)
        draw.box("Metal1", n_left + n_source[0], RAIL - 0.1, n_left + n_source[1], n_bottom + 0.1)


def _matched_rows(parts, spacing, input_centres, latch_centres, input_bottom, lift, p_bottom, n_bottom):
    """Boxes round the matched rows, their PCells and their gate pads, um."""
    pads = spacing.poly_to_active + spacing.pad
    boxes = []
    for part, centres, bottom, below, above in ((parts.inputs, input_centres, input_bottom, 0.0, lift + spacing.pad),
                                                (parts.latch_p, latch_centres, p_bottom, pads, 0.0),
                                                (parts.latch_n, latch_centres, n_bottom, pads, 0.0)):
        bounds = part.cell.dbbox()
        top = bottom + part.active.height()
        boxes.append((centres[0] - centre(part) + bounds.left, min(bottom - below, bottom + bounds.bottom),
                      centres[-1] - centre(part) + bounds.right, max(top + above, bottom + bounds.top)))
    return boxes


def _side(draw, router, spacing, parts, columns, net, n_bottom, p_bottom, gate_row, height):
    """One NOR gate of the latch and the reset NMOS on its side, drawn for the left and mirrored."""
    nor_p, nor_n, resets = parts.nor_p, parts.nor_n, parts.resets
    n_top = n_bottom + nor_n.active.height()
    nor_p_top = p_bottom + nor_p.active.height()
    x = columns.nor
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
    outer = x + first[0] - NOR_REACH
    _gate_pad(draw, spacing, outer, gate_row, x + first[1], outer + 0.15)
    _gate_stub(draw, router, spacing, net["RESET"], outer, gate_row)
    inner = x + second[1] + 0.2
    _gate_pad(draw, spacing, x + second[0], gate_row, inner + spacing.pad, inner + 0.145)
    _gate_stub(draw, router, spacing, net["DOUTb"], inner, gate_row)

    # Place the reset NMOS
    # Its strips are P, VSS, RESET, VSS and Q from the outside in. A poly bar above the device joins the gates,
    # high enough that its contact keeps clear of the strips.
    x = columns.reset
    draw.place(resets.cell, x, n_bottom)
    bar = n_top + 0.3
    for left, right in resets.gates:
        draw.box("GatPoly", x + left, n_top, x + right, bar)
    draw.box("GatPoly", x + resets.gates[0][0], bar, x + resets.gates[-1][1], bar + spacing.pad)
    strips = resets.strips
    saenb = x + (strips[3][0] + strips[3][1]) / 2
    contact = spacing.contact
    middle = bar + spacing.pad / 2
    draw.box("Cont", saenb - contact / 2, middle - contact / 2, saenb + contact / 2, middle + contact / 2)
    draw.box("Metal1", saenb - 0.145, bar + 0.02, saenb + 0.145, router.height(draw, "SAENb", saenb) + router.track)
    router.land(draw, "SAENb", saenb - 0.145, saenb + 0.145)
    for left, right in (strips[1], strips[3]):
        draw.box("Metal1", x + left, RAIL - 0.1, x + right, n_bottom + 0.1)
    _strip_up(draw, router, (net["P"],), x + strips[0][0], x + strips[0][1], n_top)
    _strip_up(draw, router, (net["RESET"],), x + strips[2][0], x + strips[2][1], n_top)
    _strip_up(draw, router, (net["Q"], net["Q_INPUT"]), x + strips[4][0], x + strips[4][1], n_top)


def _tail(draw, router, spacing, parts, columns, bottom, n_bottom, height):
    """Half the tail PMOS beside the latch row: drain up to TAIL, source up to VDD, gate down to SAENb."""
    part, resets = parts.tail, parts.resets
    x = columns.tail
    top = bottom + part.active.height()
    draw.place(part.cell, x, bottom)
    source, drain = part.strips[0], part.strips[-1]
    draw.box("Metal1", x + source[0], top - 0.1, x + source[1], height - RAIL)
    _strip_up(draw, router, ("TAIL",), x + drain[0], x + drain[1], top)

    # Reach the SAENb stub of the reset NMOS
    strip = resets.strips[3]
    stub = columns.reset + (strip[0] + strip[1]) / 2
    gate_left, gate_right = x + part.gates[0][0], x + part.gates[0][1]
    draw.box("GatPoly", gate_left, bottom - 0.46, gate_right, bottom)
    _gate_pad(draw, spacing, gate_left, bottom - 0.53, stub + 0.145 + 0.075, stub)
    draw.box("Metal1", stub - 0.145, n_bottom + resets.active.height() + 0.32, stub + 0.145, bottom - TAIL_STUB)
