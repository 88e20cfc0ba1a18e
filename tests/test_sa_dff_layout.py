# sa_dff layout tests

from pathlib import Path

import klayout.db as db
import pytest

from copies import draw_cell
from khufusesizer import capacitance

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizing" / "efuse_otp_4x8.sizes.yaml"
BOUNDS = ROOT / "tests" / "cases" / "read_bounds"
POINTS = sorted(path.name for path in BOUNDS.iterdir() if (path / "efuse_otp_4x8.sizes.yaml").is_file())

# Matched pairs by what tells their halves apart: the input pair by its gates, the latch pairs by P and Q
MATCHED = (("MP2", "MP3"), ("MP4", "MP5"), ("MN1", "MN2"))


@pytest.fixture(scope="module")
def extracted_sense(extraction):
    """The Magic netlist of the drawn sa_dff."""
    return extraction("sa_dff", "build/gds/sa_dff.gds")


# The sense bench forces both bit lines, so only the extraction shows a bit line that loads or kicks more
def test_bit_lines_enter_alike(extracted_sense):
    figures = capacitance.agreement(extracted_sense, "BL", "BLb", "TAIL")
    for figure in figures:
        print(f"sa_dff {figure.figure}: BL {figure.first * 1e15:.4f} fF, BLb {figure.second * 1e15:.4f} fF, "
              f"spread {100 * figure.spread:.2f}% (at most {100 * figure.tolerance:g}%)")
    assert all(figure.holds for figure in figures)


def draw(sizes, gds, kit):
    result = draw_cell("sa_dff", sizes, gds)
    assert result.returncode == 0, result.stdout + result.stderr


def devices(gds, kit):
    """[(kind, gate net, {terminal net: x}, gate x)] of every MOS finger in a layout, from KLayout's own extraction."""
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))

    def layer(name):
        return l2n.make_layer(layout.layer(*kit.layer(name)), name.replace(".", "_"))

    activ, poly, implant = layer("Activ"), layer("GatPoly"), layer("pSD")
    conductors = [layer(name) for name in ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")]
    gate, diffusion = activ & poly, activ - poly
    p_diffusion, n_diffusion = diffusion & implant, diffusion - implant
    for region, name in ((gate, "gate"), (p_diffusion, "p_diffusion"), (n_diffusion, "n_diffusion")):
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": p_diffusion, "G": gate & implant, "tG": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": n_diffusion, "G": gate - implant, "tG": poly})
    for region in (poly, p_diffusion, n_diffusion, *conductors):
        l2n.connect(region)
    for below in (poly, p_diffusion, n_diffusion, conductors[1]):
        l2n.connect(conductors[0], below)
    for lower, cut, upper in zip(conductors[1::2], conductors[2::2], conductors[3::2]):
        l2n.connect(lower, cut)
        l2n.connect(cut, upper)
    for metal in (1, 2, 3):
        text = l2n.make_text_layer(layout.layer(*kit.layer(f"Metal{metal}.text")), f"text{metal}")
        l2n.connect(conductors[2 * metal - 1], text)
    l2n.extract_netlist()

    found = []
    for circuit in l2n.netlist().each_circuit():
        for device in circuit.each_device():
            terminals = {}
            for name in ("S", "D"):
                terminal = device.device_class().terminal_id(name)
                net = device.net_for_terminal(terminal)
                reference = next(ref for ref in net.each_terminal()
                                 if ref.device().id() == device.id() and ref.terminal_id() == terminal)
                shapes = db.Region()
                for region in l2n.shapes_of_terminal(reference).values():
                    shapes += region
                terminals[net.expanded_name()] = shapes.bbox().center().x * layout.dbu
            gate_net = device.net_for_terminal(device.device_class().terminal_id("G")).expanded_name()
            found.append((device.device_class().name, gate_net, terminals, device.trans.disp.x))
    return found


def source_sides(found):
    """{device: sorted sides of its fingers' sources}, for the matched pairs' devices."""
    inputs = [entry for entry in found if entry[0] == "PMOS" and entry[1] in ("BL", "BLb")]
    tails = set.intersection(*[set(terminals) for _, _, terminals, _ in inputs])
    assert len(tails) == 1, f"the input halves share {sorted(tails)}, not exactly one net"
    tail = tails.pop()
    drains = {gate: next(net for net in terminals if net != tail) for _, gate, terminals, _ in inputs}
    sides = {name: [] for pair in MATCHED for name in pair}

    def side(source, x):
        return "left" if source < x else "right"

    latch_drains = {}
    for kind, gate, terminals, x in found:
        if kind == "PMOS" and gate in ("BL", "BLb"):
            sides["MP2" if gate == "BL" else "MP3"].append(side(terminals[tail], x))
        elif kind == "PMOS" and set(terminals) & set(drains.values()) and tail not in terminals:
            source = drains["BL"] if drains["BL"] in terminals else drains["BLb"]
            name = "MP4" if source == drains["BL"] else "MP5"
            sides[name].append(side(terminals[source], x))
            latch_drains[next(net for net in terminals if net != source)] = name
    for kind, gate, terminals, x in found:
        held = set(terminals) - {"VSS"}
        if kind == "NMOS" and "VSS" in terminals and gate != "SAENb" and len(held) == 1 \
                and held <= set(latch_drains) and gate in latch_drains:
            sides["MN1" if latch_drains[held.pop()] == "MP4" else "MN2"].append(side(terminals["VSS"], x))
    return {name: sorted(values) for name, values in sides.items()}


# Each pair's halves carry their current the same way, in the 4x8 sizes and at every point of the read bounds
@pytest.mark.parametrize("point", ["4x8", *POINTS])
def test_matched_sources_on_one_side(tmp_path, point, installed_kit):
    sizes = SIZES if point == "4x8" else BOUNDS / point / "efuse_otp_4x8.sizes.yaml"
    draw(sizes, tmp_path / "sa_dff.gds", installed_kit)
    sides = source_sides(devices(tmp_path / "sa_dff.gds", installed_kit))
    for first, second in MATCHED:
        print(f"{point}: {first} sources {', '.join(sides[first])}; {second} sources {', '.join(sides[second])}")
        assert sides[first] and sides[first] == sides[second]
    assert len(sides["MP2"]) >= 2 and len(sides["MP4"]) == 2 and len(sides["MN1"]) == 2


def test_opposite_sources_are_found():
    found = [("PMOS", "BL", {"tail": 1.0, "p": 2.0}, 1.5), ("PMOS", "BL", {"tail": 6.0, "p": 7.0}, 6.5),
             ("PMOS", "BLb", {"tail": 3.0, "q": 4.0}, 3.5), ("PMOS", "BLb", {"tail": 9.0, "q": 8.0}, 8.5)]
    sides = source_sides(found)
    print(f"one BLb half turned: MP2 {sides['MP2']}, MP3 {sides['MP3']}")
    assert sides["MP2"] == ["left", "left"] and sides["MP3"] == ["left", "right"]
