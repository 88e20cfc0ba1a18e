# Read bench against operating points

import math
import re
from pathlib import Path

import pytest

from khufusesizer import spec
from khufusesizer.benches import column as bench
from khufusesizer.benches import read, runner, search
from khufusesizer.benches.runner import BenchError, number

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "efuse_otp_4x8.yaml"
NETLISTS = [ROOT / "netlists" / f"{name}.spice" for name in ("efuse_bitcell", "bl_column", "sa_dff", "efuse_column_4")]
SEED = 1

# Operating points are taken 1 ns before SAENb falls, where every control line is flat
HOLD_BEFORE_SENSE_NS = 1.0

# Blown-link sweep of the operating points, log spaced over the bench's search range
POINTS_PER_DECADE = 20

# Agreement with the bench
RSENSE_TOLERANCE = 0.05
DEVELOPED_TOLERANCE = 0.03
TIE = 0.005
PEAK_CEILING = 1.25

PWL = re.compile(r"^(V\S+)\s+(\S+)\s+(\S+)\s+PWL\((.*)\)\s*$", re.IGNORECASE)
TOKEN = re.compile(r"\{[^}]*\}|[^\s{]+")


def corners():
    return {corner.name: corner for corner in spec.load(SPEC).corners}


def held(text, time_ns):
    """Deck text with every PWL source replaced by the value it holds at time_ns, which must not be on an edge."""
    lines = []
    for line in text.splitlines():
        match = PWL.match(line)
        if match is None:
            lines.append(line)
            continue
        name, plus, minus, points = match.groups()
        tokens = TOKEN.findall(points)
        times = [_nanoseconds(token, name) for token in tokens[0::2]]
        values = tokens[1::2]
        if len(times) != len(values) or times != sorted(times):
            raise BenchError(name, f"PWL points '{points}' are not pairs in time order")
        before = [index for index, time in enumerate(times) if time <= time_ns]
        if not before:
            raise BenchError(name, f"has no PWL point at or before {number(time_ns)} ns")
        index = before[-1]
        if index + 1 < len(values) and values[index + 1] != values[index]:
            raise BenchError(name, f"is on an edge at {number(time_ns)} ns")
        lines.append(f"{name} {plus} {minus} {values[index]}")
    left = [line for line in lines if "pwl(" in line.lower()]
    if left:
        raise BenchError("operating point", f"PWL source '{left[0]}' could not be held")
    return "\n".join(lines) + "\n"


def _nanoseconds(token, source):
    if token == "0":
        return 0.0
    if not token.endswith("n"):
        raise BenchError(source, f"PWL time '{token}' is not in ns")
    return float(token[:-1])


def operating_points(column, header, folder, runs, echoes, read_start):
    """Run one operating point for each (label, values) in runs, echoing the given 'name: expression' pairs."""
    control = []
    expected = []
    for label, values in runs:
        control += [*bench.alter(values), "reset", "op"]
        for name, expression in echoes:
            control += [f"let echoed = {expression}", f'echo "{search.RESULT}{label}.{name} = $&echoed"']
            expected.append(f"{label}.{name}")
    text = bench.deck(f"operating points of {column.name}", header, column, {}, control)
    text = held(text, read_start + bench.SAEN_FALL - HOLD_BEFORE_SENSE_NS)
    return runner.run(text, folder, expected, prefix=search.RESULT)


def crossing(resistances, developed, target):
    """The resistance at which 'developed' first reaches 'target', interpolated on ln R."""
    for index in range(1, len(resistances)):
        low, high = developed[index - 1], developed[index]
        if low < target <= high:
            fraction = (target - low) / (high - low)
            return math.exp(math.log(resistances[index - 1])
                            + fraction * (math.log(resistances[index]) - math.log(resistances[index - 1])))
    raise AssertionError(f"the developed voltage never crosses {target} V: {developed}")


def interpolated(resistances, values, resistance):
    """The value at a resistance, interpolated on ln R between the two nearest points of a rising sweep."""
    for index in range(1, len(resistances)):
        if resistances[index - 1] <= resistance <= resistances[index]:
            fraction = (math.log(resistance) - math.log(resistances[index - 1])) / \
                (math.log(resistances[index]) - math.log(resistances[index - 1]))
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise AssertionError(f"{resistance:g} ohm lies outside the sweep")


def sweep():
    low, high = read.RANGE_OHM
    count = math.ceil(POINTS_PER_DECADE * math.log10(high / low))
    return [low * (high / low) ** (index / count) for index in range(count + 1)]


def bench_sides(folder, mode):
    """The bench's own bisection answer for each blown side, read back from its log."""
    log = folder / f"{folder.name}.log"
    labels = [f"rsense_{mode}_{side}_ohm" for side in read.SIDES]
    found = runner.figures(log.read_text(), log, [name for label in labels for name in (label, f"{label}_place")],
                           prefix=search.RESULT)
    return {side: search.answer(found, label, *read.RANGE_OHM) for side, label in zip(read.SIDES, labels)}


def larger_side(values):
    """The side with the larger value, or 'tie' when the two lie within TIE of each other."""
    small, large = sorted(values.values())
    if large <= small * (1 + TIE):
        return "tie"
    return search.larger(values)[0]


@pytest.fixture(scope="module")
def column_netlist(tmp_path_factory, installed_kit):
    folder = tmp_path_factory.mktemp("read_second")
    path = folder / "efuse_column_4.spice"
    path.write_text("".join(netlist.read_text() for netlist in NETLISTS))
    return path


@pytest.fixture(scope="module")
def bench_runs(column_netlist):
    """read.measure at a corner, run once and kept with its folder."""
    cache = {}

    def run(name):
        if name not in cache:
            corner = corners()[name]
            folder = column_netlist.parent / f"bench_{name}"
            print(f"read_second: read bench at {name}")
            header = runner.header(corner, f"* read bench at {name}")
            cache[name] = read.measure(column_netlist, header, folder, corner.vdd, seed=SEED), folder
        return cache[name]

    return run


# Sensing resistance from the steady bit lines
def test_rsense_against_operating_points(column_netlist, bench_runs):
    name = "slow"
    corner = corners()[name]
    results, folder = bench_runs(name)
    bench_side = bench_sides(folder, "normal")

    # Sweep each blown side over the search range with the last row's read held
    column = bench.load(column_netlist)
    last = column.rows - 1
    resistances = sweep()
    runs = []
    for side in read.SIDES:
        value = int(side == "bl")
        other = "blb" if side == "bl" else "bl"
        fixed = {**read.word(column, 0, 1 - value, bench.INTACT_OHM, bench.BLOWN_OHM),
                 column.parameter(last, other): bench.INTACT_OHM}
        runs += [(f"{side}_{index}", bench.settings(column, {**fixed, column.parameter(last, side): resistance}))
                 for index, resistance in enumerate(resistances)]
    print(f"read_second: {len(runs)} operating points at {name}")
    header = runner.header(corner, f"* operating points at {name}")
    found = operating_points(column, header, column_netlist.parent / f"points_{name}", runs,
                             [("bl_v", "v(BL)"), ("blb_v", "v(BLb)")], bench.SECOND)

    # Interpolate each side to the sensed voltage
    target = read.SENSED_MV / 1000
    points = {}
    for side in read.SIDES:
        other = "blb" if side == "bl" else "bl"
        developed = [found[f"{side}_{index}.{side}_v"] - found[f"{side}_{index}.{other}_v"]
                     for index in range(len(resistances))]
        points[side] = crossing(resistances, developed, target)

    print(f"read_second: {name} bench rsense_normal_ohm = {results['rsense_normal_ohm']:.6g}, "
          f"operating points = {max(points.values()):.6g}")
    for side in read.SIDES:
        print(f"read_second: {name} {side} blown: bench {bench_side[side]:.6g} ohm, "
              f"operating points {points[side]:.6g} ohm, ratio {bench_side[side] / points[side]:.4f}")
    print(f"read_second: larger side: bench {larger_side(bench_side)}, operating points {larger_side(points)}")

    # Compare with the bench, side by side and then the larger side
    assert results["rsense_normal_ohm"] == pytest.approx(max(bench_side.values()), rel=1e-9)
    for side in read.SIDES:
        assert bench_side[side] == pytest.approx(points[side], rel=RSENSE_TOLERANCE), side
    assert results["rsense_normal_ohm"] == pytest.approx(max(points.values()), rel=RSENSE_TOLERANCE)
    assert larger_side(bench_side) == larger_side(points)

    # Differential at 2 kohm against 200 ohm, the smaller side, against the bench's developed_mv
    steady = min(interpolated(resistances, [found[f"{side}_{index}.{side}_v"]
                                            - found[f"{side}_{index}.{'blb' if side == 'bl' else 'bl'}_v"]
                                            for index in range(len(resistances))], bench.SENSED_BLOWN_OHM)
                 for side in read.SIDES)
    print(f"read_second: {name} developed at {bench.SENSED_BLOWN_OHM:g} ohm: bench {results['developed_mv']:.6g} mV, "
          f"operating points {1000 * steady:.6g} mV")
    assert results["developed_mv"] == pytest.approx(1000 * steady, rel=DEVELOPED_TOLERANCE)


# Peak link current against the steady current
@pytest.mark.parametrize("name", ["fast"], ids=["peak_fast_schematic"])
def test_peak_current_against_operating_points(column_netlist, bench_runs, name):
    corner = corners()[name]
    results, _ = bench_runs(name)

    # Hold each normal read of the bench's peak runs, row 0 and then the last row
    column = bench.load(column_netlist)
    normal = [(label, values) for label, values, _ in read.fixed_runs(column) if label.startswith("peak_normal_")]
    echoes = [(f"{link}_v", f"abs(v({plus}) - v({minus}))") for link, (plus, minus) in column.links.items()]
    steady = 0.0
    for read_name, start in (("first", bench.FIRST), ("second", bench.SECOND)):
        print(f"read_second: operating points of the {read_name} read at {name}")
        header = runner.header(corner, f"* normal reads held in the {read_name} read at {name}")
        found = operating_points(column, header, column_netlist.parent / f"current_{name}_{read_name}", normal,
                                 echoes, start)
        for label, values in normal:
            largest = max(found[f"{label}.{link}_v"] / values[link] * 1e6 for link in column.links)
            print(f"read_second: {label} in the {read_name} read: largest steady link current {largest:.6g} uA")
            steady = max(steady, largest)

    # Compare with the bench's peak, which adds the kickback at the SAENb edge
    peak = results["peak_link_current_ua"]
    print(f"read_second: {name} bench peak_link_current_ua = {peak:.6g}, steady = {steady:.6g}, "
          f"ratio {peak / steady:.4f}")
    assert steady <= peak <= PEAK_CEILING * steady
