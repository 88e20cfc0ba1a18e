# Bit cell extraction study

import argparse
import datetime
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from khufusesizer import kit as kit_data  # noqa: E402
from khufusesizer import spec as specification  # noqa: E402
from khufusesizer.benches.column import BITCELL_BL_WIRE_FF  # noqa: E402
from khufusesizer.benches.runner import BenchError, simulate  # noqa: E402
from khufusesizer.cells import efuse_bitcell  # noqa: E402
from khufusesizer.cells.common import ROLE_MODELS  # noqa: E402
from khufusesizer.errors import InputError  # noqa: E402

SPEC = ROOT / "spec" / "efuse_otp_4x8.yaml"

# Cell, link ports, models and program return from the cell definition
CELL = efuse_bitcell.NAME
LINK_PORTS = tuple(device.nodes[0] for device in efuse_bitcell.DEVICES.values() if device.role == "link")
(LINK_MODEL,) = ROLE_MODELS["link"]
(PROGRAM_MODEL,) = ROLE_MODELS["program"]
(RETURN_PORT,) = {device.nodes[2] for device in efuse_bitcell.DEVICES.values() if device.role == "program"}

# Port bias of the extracted cell
DRIVE = 2.0
PORT_BIAS = {"pd": DRIVE, "pdb": DRIVE, "bl": DRIVE, "blb": DRIVE, "wwl": 0.0, "rwl": 0.0, "vss": 0.0}
TEST_CURRENT = 1e-3

# Reference temperature of the rsil model, which sets no tnom
TNOM = 27.0

# Res corners and temperatures
POINTS = (("bcs", 25), ("bcs", -40), ("typ", 25), ("wcs", 25), ("wcs", 125), ("wcs", -40))

# Limits
INTACT_MIN, INTACT_MAX = 50.0, 200.0
HAND_TOLERANCE = 0.05
PATH_FRACTION = 1e-6
WIRE_TOLERANCE = 0.02
BIT_LINES = ("BL", "BLb")

UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
MEASURES = ("schematic", "extracted_link", "extracted")


def spice_number(text):
    match = NUMBER.match(text)
    if match is None:
        raise ValueError(text)
    return float(match.group(1)) * UNITS.get((match.group(2) or "").lower(), 1.0)


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict
    line: int


@dataclass
class Resistor:
    name: str
    first: str
    second: str
    ohms: float
    line: int


@dataclass
class Netlist:
    path: Path
    ports: list
    instances: list
    resistors: list
    body: list
    spelling: dict


def logical_lines(path, text):
    """Join continuation lines and drop comments, keeping the first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise InputError(path, f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def read_netlist(path, cell=CELL):
    """Read the flat subcircuit of one cell, its rsil and MOS instances and its resistors."""
    path = Path(path)
    if not path.is_file():
        raise InputError(path, "file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, f"cannot be read as text ({error})")

    ports, instances, resistors, body, spelling = None, [], [], [], {}
    closed = False

    def node(name):
        spelling.setdefault(name.lower(), name)
        return name.lower()

    for number, line in logical_lines(path, text):
        tokens = line.split()
        keyword = tokens[0].lower()

        # Outside the subcircuit
        if ports is None or closed:
            if keyword == ".subckt" and len(tokens) >= 2 and tokens[1].lower() == cell.lower() and ports is None:
                ports = [node(token) for token in tokens[2:] if "=" not in token]
                continue
            if keyword == ".subckt":
                raise InputError(path, f"line {number}: subcircuit {tokens[1] if len(tokens) > 1 else '?'} "
                                       f"besides {cell}, and the study needs one flat cell")
            if keyword in (".end", ".param", ".global", ".option", ".options"):
                continue
            raise InputError(path, f"line {number}: '{tokens[0]}' outside the {cell} subcircuit")

        # Inside the subcircuit
        if keyword == ".ends":
            closed = True
            continue
        if keyword == ".param":
            body.append(line)
            continue
        if keyword.startswith("x"):
            positional = [token for token in tokens[1:] if "=" not in token]
            if len(positional) < 3:
                raise InputError(path, f"line {number}: instance {tokens[0]} has fewer than two nodes")
            parameters = {}
            for token in tokens[1:]:
                if "=" in token:
                    key, _, value = token.partition("=")
                    parameters[key.lower()] = value
            instances.append(Instance(tokens[0], [node(name) for name in positional[:-1]],
                                      positional[-1].lower(), parameters, number))
            body.append(line)
            continue
        if keyword.startswith("r"):
            if len(tokens) < 4:
                raise InputError(path, f"line {number}: resistor {tokens[0]} needs two nodes and a value")
            value = tokens[3].split("=", 1)[-1]
            try:
                ohms = spice_number(value)
            except ValueError:
                raise InputError(path, f"line {number}: resistor {tokens[0]} value '{tokens[3]}' is not a number")
            if not ohms > 0 or math.isinf(ohms):
                raise InputError(path, f"line {number}: resistor {tokens[0]} value {tokens[3]} is not positive")
            resistors.append(Resistor(tokens[0], node(tokens[1]), node(tokens[2]), ohms, number))
            body.append(line)
            continue
        if keyword.startswith("c"):
            if len(tokens) < 4:
                raise InputError(path, f"line {number}: capacitor {tokens[0]} needs two nodes and a value")
            body.append(line)
            continue
        raise InputError(path, f"line {number}: '{tokens[0]}' is not an element this study reads")

    if ports is None:
        raise InputError(path, f"has no subcircuit {cell}")
    if not closed:
        raise InputError(path, f"subcircuit {cell} has no .ends")
    if not instances:
        raise InputError(path, f"subcircuit {cell} has no instances")
    return Netlist(path, ports, instances, resistors, body, spelling)


def component(resistors, start):
    """Nodes joined to start through resistors."""
    neighbours = {}
    for resistor in resistors:
        neighbours.setdefault(resistor.first, set()).add(resistor.second)
        neighbours.setdefault(resistor.second, set()).add(resistor.first)
    seen, stack = {start}, [start]
    while stack:
        for other in neighbours.get(stack.pop(), ()):
            if other not in seen:
                seen.add(other)
                stack.append(other)
    return seen


def solve(resistors, source, sinks):
    """Node voltages for 1 A into source, drawn out at sinks by share, with source held at 0 V."""
    nodes = component(resistors, source)
    missing = [sink for sink in sinks if sink not in nodes]
    if missing:
        raise ValueError(f"{missing[0]} is not wired to {source}")
    others = sorted(nodes - {source})
    index = {name: position for position, name in enumerate(others)}
    size = len(others)
    matrix = [[0.0] * size for _ in range(size)]
    vector = [0.0] * size
    for resistor in resistors:
        if resistor.first not in nodes:
            continue
        conductance = 1.0 / resistor.ohms
        first, second = index.get(resistor.first), index.get(resistor.second)
        if first is not None:
            matrix[first][first] += conductance
        if second is not None:
            matrix[second][second] += conductance
        if first is not None and second is not None:
            matrix[first][second] -= conductance
            matrix[second][first] -= conductance
    for sink, share in sinks.items():
        if sink in index:
            vector[index[sink]] -= share

    # Eliminate with partial pivoting
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if matrix[pivot][column] == 0.0:
            raise ValueError("singular resistor network")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            if factor:
                for position in range(column, size):
                    matrix[row][position] -= factor * matrix[column][position]
                vector[row] -= factor * vector[column]
    voltages = [0.0] * size
    for row in reversed(range(size)):
        total = vector[row] - sum(matrix[row][position] * voltages[position] for position in range(row + 1, size))
        voltages[row] = total / matrix[row][row]
    result = {name: voltages[index[name]] for name in others}
    result[source] = 0.0
    return result


def series(resistors, source, sinks):
    """Resistance from source to sinks sharing the current, and each resistor's part of the current."""
    voltages = solve(resistors, source, sinks)
    total = sum(sinks.values())
    ohms = -sum(share * voltages[sink] for sink, share in sinks.items()) / total
    carried = []
    for resistor in resistors:
        if resistor.first in voltages:
            current = (voltages[resistor.first] - voltages[resistor.second]) / resistor.ohms / total
            carried.append((resistor, abs(current)))
    return ohms, carried


def shares(terminals):
    """Equal current for each finger terminal, summed on shared nodes."""
    result = {}
    for _, node in terminals:
        result[node] = result.get(node, 0.0) + 1.0 / len(terminals)
    return result


@dataclass
class Link:
    port: str
    instance: Instance
    near: str
    far: str
    drains: list
    sources: list


def find_link(netlist, port):
    """The rsil wired to a port, its far terminal and the program NMOS terminals on the far net."""
    key = port.lower()
    if key not in netlist.ports:
        raise InputError(netlist.path, f"subcircuit {CELL} has no port {port}")
    near_net = component(netlist.resistors, key)
    found = [instance for instance in netlist.instances if instance.model == LINK_MODEL
             and (instance.nodes[0] in near_net or instance.nodes[1] in near_net)]
    if len(found) != 1:
        raise InputError(netlist.path, f"{len(found)} {LINK_MODEL} instances are wired to port {port}, expected 1")
    link = found[0]
    if link.nodes[0] in near_net and link.nodes[1] in near_net:
        raise InputError(netlist.path, f"line {link.line}: link {link.name} is shorted by wiring")
    near, far = (link.nodes[0], link.nodes[1]) if link.nodes[0] in near_net else (link.nodes[1], link.nodes[0])
    far_net = component(netlist.resistors, far)

    drains, sources = [], []
    for instance in netlist.instances:
        if instance.model != PROGRAM_MODEL or len(instance.nodes) < 3:
            continue
        drain, source = instance.nodes[0], instance.nodes[2]
        if source in far_net and drain not in far_net:
            drain, source = source, drain
        if drain in far_net:
            drains.append((instance.name, drain))
            sources.append((instance.name, source))
    if not drains:
        raise InputError(netlist.path, f"no {PROGRAM_MODEL} drain is on the far net of link {link.name}")
    return Link(port, link, near, far, drains, sources)


def link_series(netlist, link):
    """Series resistance on each side of a link: PD side, N side (equal finger currents), farthest drain, return."""
    resistors = netlist.resistors
    return_port = RETURN_PORT.lower()
    if return_port not in netlist.ports:
        raise InputError(netlist.path, f"subcircuit {CELL} has no port {RETURN_PORT}")
    try:
        pd_ohms, pd_carried = series(resistors, link.port.lower(), {link.near: 1.0})
        n_ohms, n_carried = series(resistors, link.far, shares(link.drains))
        farthest = max(series(resistors, link.far, {node: 1.0})[0] for _, node in link.drains)
        return_ohms, _ = series(resistors, return_port, shares(link.sources))
    except ValueError as error:
        raise InputError(netlist.path, f"link {link.instance.name}: {error}")
    return {"pd_side": pd_ohms, "n_side": n_ohms, "n_farthest": farthest, "return": return_ohms,
            "pd_carried": pd_carried, "n_carried": n_carried}


def hand_ohms(link, res, width, length, temperature):
    """Sheet and head resistance of an rsil link by the kit's figures, width and length in m, temperature in C."""
    heads = 2 * link.head_spec / width
    delta = temperature - TNOM
    body = link.sheet[res] * length / (width + link.width_offset)
    return (body + heads) * (1 + link.tc1 * delta + link.tc2 * delta * delta)


def judge(rows):
    """Failures of the hand check and the intact range, one line each."""
    failures = []
    for row in rows:
        where = f"{row['link']} res_{row['corner']} {row['temperature']} C"
        hand, schematic, extracted = row.get("hand"), row.get("schematic"), row.get("extracted")
        if any(value is None or not math.isfinite(value) for value in (hand, schematic, extracted)):
            failures.append(f"{where}: a figure is missing")
            continue
        difference = abs(schematic - hand) / hand
        if difference > HAND_TOLERANCE + 1e-12:
            failures.append(f"{where}: schematic link {schematic:.2f} ohm differs from the hand calculation "
                            f"{hand:.2f} ohm by {100 * difference:.1f}%")
        if not INTACT_MIN <= extracted <= INTACT_MAX:
            failures.append(f"{where}: extracted PD to N {extracted:.2f} ohm is outside "
                            f"{INTACT_MIN:g} to {INTACT_MAX:g} ohm")
    return failures


def wire_capacitance(path, net):
    """Sum of the capacitors in a netlist with one end on a piece of a net (NET or NET__*) and the other off it."""
    total = 0.0

    def on(node):
        return node.lower() == net.lower() or node.lower().startswith(f"{net.lower()}__")

    for number, line in logical_lines(path, Path(path).read_text()):
        tokens = line.split()
        if not tokens[0].lower().startswith("c"):
            continue
        if len(tokens) < 4:
            raise InputError(path, f"line {number}: capacitor {tokens[0]} needs two nodes and a value")
        if on(tokens[1]) != on(tokens[2]):
            try:
                total += spice_number(tokens[3].split("=", 1)[-1])
            except ValueError:
                raise InputError(path, f"line {number}: capacitor {tokens[0]} value '{tokens[3]}' is not a number")
    return total


def judge_wire(wires, expected=BITCELL_BL_WIRE_FF):
    """Failures where a bit line's extracted wire capacitance differs from the read bench's figure."""
    failures = []
    for net, farad in wires.items():
        femto = farad * 1e15
        if abs(femto - expected) > WIRE_TOLERANCE * expected:
            failures.append(f"{net} wire {femto:.3f} fF differs from the read bench's {expected:g} fF by more "
                            f"than {100 * WIRE_TOLERANCE:g}%; set BITCELL_BL_WIRE_FF in khufusesizer/benches/column.py")
    return failures


def extremes(rows, key):
    """Least and greatest of one figure over the rows."""
    values = [row[key] for row in rows]
    return min(values), max(values)


def point_name(corner, temperature):
    return f"{corner}_{'m' if temperature < 0 else ''}{abs(temperature)}c"


def probe_subcircuit(netlist, probes):
    """The extracted cell with inner nodes brought out as extra ports."""
    header = f".subckt {CELL}_probe {' '.join(netlist.ports + probes)}"
    return "\n".join([header] + netlist.body + [f".ends {CELL}_probe", ""])


def figure_name(number, measure):
    return f"link{number}.{measure}"


def body(schematic_links, links, netlist, probes):
    """Deck body of one point: the schematic links alone and the extracted cell."""
    lines = [".include probe.spice", ""]
    measures = []

    # Schematic links alone, bodies floating
    for number, instance in enumerate(schematic_links):
        parameters = " ".join(f"{key}={value}" for key, value in instance.parameters.items())
        lines += [f"XS{number} s{number}_plus s{number}_minus s{number}_body {LINK_MODEL} {parameters}",
                  f"IS{number} 0 s{number}_plus {TEST_CURRENT:g}",
                  f"VS{number} s{number}_minus 0 0"]
        measures.append((number, "schematic", f"v(s{number}_plus)/{TEST_CURRENT:g}"))

    # Extracted cell, program NMOS off, current drawn at the drains
    nets = {port: f"e_{port}" for port in netlist.ports}
    nets.update({probe: f"p{position}" for position, probe in enumerate(probes)})
    lines.append(f"XE {' '.join(nets[node] for node in netlist.ports + probes)} {CELL}_probe")
    for port in netlist.ports:
        lines.append(f"VE_{port} e_{port} 0 {PORT_BIAS[port]:g}")
    for number, link in enumerate(links):
        current = f"(-i(ve_{link.port.lower()}))"
        drains = shares(link.drains)
        weighted = " + ".join(f"{share:.6g}*v({nets[node]})" for node, share in drains.items())
        for position, (node, share) in enumerate(drains.items()):
            lines.append(f"IE{number}_{position} {nets[node]} 0 {share * TEST_CURRENT:.6g}")
        measures.append((number, "extracted_link", f"(v({nets[link.near]}) - v({nets[link.far]}))/{current}"))
        measures.append((number, "extracted", f"(v({nets[link.port.lower()]}) - ({weighted}))/{current}"))

    lines += ["", ".control", "op"]
    for number, name, expression in measures:
        lines += [f"let f{number}_{name} = {expression}", f'echo "{figure_name(number, name)} = $&f{number}_{name}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def corner(spec, res, temperature):
    """The study's own point: mos_tt and the spec's supplies at a res corner and temperature."""
    return specification.Corner(name=point_name(res, temperature), process="tt", vdd=spec.vdd,
                                temp=temperature, res=None if res == "typ" else res, cap=None, vio=spec.vio)


def describe(netlist, resistors_carried):
    lines = []
    for resistor, fraction in resistors_carried:
        first, second = netlist.spelling[resistor.first], netlist.spelling[resistor.second]
        role = f"carries {100 * fraction:.1f}%" if fraction > PATH_FRACTION else "off the program path"
        lines.append(f"    {resistor.name} {first} {second} {resistor.ohms:.4g} ohm, {role}")
    return lines or ["    none"]


def study(extracted_path, schematic_path):
    """Run the study and return (figures, table lines, failures)."""
    print(f"reading {extracted_path} and {schematic_path}")
    extracted = read_netlist(extracted_path)
    schematic = read_netlist(schematic_path)
    links = [find_link(extracted, port) for port in LINK_PORTS]
    schematic_links = [find_link(schematic, port) for port in LINK_PORTS]
    missing = [port for port in extracted.ports if port not in PORT_BIAS]
    if missing:
        raise InputError(extracted.path, f"port {extracted.spelling[missing[0]]} has no bias in this study")

    figures = []

    # Series resistors
    series_figures = []
    for link, reference in zip(links, schematic_links):
        tag = reference.instance.name.lower().lstrip("x")
        found = link_series(extracted, link)
        series_figures.append(found)
        instance = link.instance
        print(f"{tag}: extracted {instance.name} ({LINK_MODEL} "
              + " ".join(f"{key}={value}" for key, value in instance.parameters.items()) + ")")
        print(f"  {link.port} to {instance.name} terminal {extracted.spelling[link.near]}:")
        print("\n".join(describe(extracted, found["pd_carried"])))
        print(f"  {instance.name} terminal {extracted.spelling[link.far]} to {len(link.drains)} "
              f"{PROGRAM_MODEL} terminals on {len(shares(link.drains))} nodes:")
        print("\n".join(describe(extracted, found["n_carried"])))
        figures += [
            (f"{tag}.series.pd_side_ohm", found["pd_side"]),
            (f"{tag}.series.n_side_ohm", found["n_side"]),
            (f"{tag}.series.n_farthest_drain_ohm", found["n_farthest"]),
            (f"{tag}.series.total_ohm", found["pd_side"] + found["n_side"]),
            (f"{tag}.series.vss_return_ohm", found["return"]),
        ]

    # Simulations
    probes = []
    for link in links:
        for node in [link.near, link.far] + [node for _, node in link.drains]:
            if node not in extracted.ports and node not in probes:
                probes.append(node)
    spec = specification.load(SPEC)
    kit_link = kit_data.load().link
    files = {"probe.spice": probe_subcircuit(extracted, probes)}
    text = body([item.instance for item in schematic_links], links, extracted, probes)
    expected = [figure_name(number, measure) for number in range(len(links)) for measure in MEASURES]
    rows = []
    with tempfile.TemporaryDirectory(prefix="bitcell_extraction.") as temporary:
        for res, temperature in POINTS:
            print(f"running res_{res} at {temperature} C")
            point = corner(spec, res, temperature)
            results = simulate(point, text, Path(temporary) / point.name,
                               f"Bit cell extraction study, res_{res} at {temperature} C", expected=expected,
                               files=files)
            for number, (link, reference) in enumerate(zip(links, schematic_links)):
                tag = reference.instance.name.lower().lstrip("x")
                parameters = reference.instance.parameters
                try:
                    width = spice_number(parameters["w"])
                    length = spice_number(parameters["l"])
                except (KeyError, ValueError):
                    raise InputError(schematic.path, f"line {reference.instance.line}: link "
                                                     f"{reference.instance.name} needs numeric w and l")
                row = {"link": tag, "corner": res, "temperature": temperature,
                       "hand": hand_ohms(kit_link, res, width, length, temperature)}
                for measure in MEASURES:
                    row[measure] = results[figure_name(number, measure)]
                row["added"] = row["extracted"] - row["schematic"]
                rows.append(row)
                prefix = f"{tag}.{point.name}"
                figures += [(f"{prefix}.hand_ohm", row["hand"]), (f"{prefix}.schematic_ohm", row["schematic"]),
                            (f"{prefix}.extracted_link_ohm", row["extracted_link"]),
                            (f"{prefix}.extracted_ohm", row["extracted"]), (f"{prefix}.added_ohm", row["added"])]

    least, greatest = extremes(rows, "extracted")
    figures += [("extracted_least_ohm", least), ("extracted_greatest_ohm", greatest)]

    # Bit-line wire capacitance, which the read bench adds to a schematic column
    wires = {net: wire_capacitance(extracted_path, net) for net in BIT_LINES}
    figures += [(f"{net.lower()}.wire_ff", farad * 1e15) for net, farad in wires.items()]
    table = [
        "| link | res | temp C | hand | schematic | difference | extracted link | extracted PD to N | added |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        difference = 100 * (row["schematic"] - row["hand"]) / row["hand"]
        table.append(f"| {row['link']} | {row['corner']} | {row['temperature']} | {row['hand']:.2f} | "
                     f"{row['schematic']:.2f} | {difference:+.1f}% | {row['extracted_link']:.2f} | "
                     f"{row['extracted']:.2f} | {row['added']:+.2f} |")
    return figures, table, judge(rows) + judge_wire(wires)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Series resistance of the bit cell links after extraction.")
    parser.add_argument("--extracted", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--schematic", default=f"netlists/{CELL}.spice")
    options = parser.parse_args(arguments)
    print(f"bitcell extraction study, {datetime.date.today().isoformat()}")
    try:
        figures, table, failures = study(Path(options.extracted), Path(options.schematic))
    except (InputError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    print("\n".join(table))
    if failures:
        for failure in failures:
            print(f"FAIL: {failure}")
        return 1
    print("PASS: schematic links within 5% of the hand calculation, extracted links within 50 to 200 ohm, "
          "bit-line wire within 2% of the read bench's figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
