# Read bench against operating points and second measurements

import math
import re
from concurrent.futures import ThreadPoolExecutor
from functools import partial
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

# Keep the module on one pytest worker, so that the runs that its fixtures keep are made once
pytestmark = pytest.mark.xdist_group(__name__)

# Operating points are taken 1 ns before SAENb falls, where every control line is flat
HOLD_BEFORE_SENSE_NS = 1.0

# Blown-link sweep of the operating points, log spaced over the bench's search range
POINTS_PER_DECADE = 20

# Agreement with the bench
RSENSE_TOLERANCE = 0.05
DEVELOPED_TOLERANCE = 0.03
TIE = 0.005
PEAK_CEILING = 1.25
COMMON_MODE_TOLERANCE = 0.03
PEAK_TOLERANCE = 0.01
BITLINE_MAX_V = 0.001

# Each sensing resistance lies within RSENSE_TOLERANCE, so their ratio within about twice that
RATIO_TOLERANCE = 2 * RSENSE_TOLERANCE

# Link current across its resistor, sampled every 2 ps, in a window about each SAENb falling edge
PEAK_STEP_NS = 0.002
PEAK_WINDOW_NS = (-0.2, 0.8)

# Latch outputs of the schematic's sense flip-flop, and the two reads of a run
LATCH = {"set": "Xsense_SET", "reset": "Xsense_RESET"}
READS = (("first", bench.FIRST), ("second", bench.SECOND))

# Settling: the largest gap of a bit line at SAENb to its held operating point, and the allowance over it
SETTLED_MV = 0.5
SETTLE_ALLOWANCE_MV = 0.5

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


def other_side(side):
    return "blb" if side == "bl" else "bl"


def sensing_points(resistances, found):
    """The blown-link resistance of each side at which the steady bit lines differ by the sensed voltage."""
    target = read.SENSED_MV / 1000
    points = {}
    for side in read.SIDES:
        developed = [found[f"{side}_{index}.{side}_v"] - found[f"{side}_{index}.{other_side(side)}_v"]
                     for index in range(len(resistances))]
        points[side] = crossing(resistances, developed, target)
    return points


def bench_log(folder, expected):
    """The results that a bench run echoed, read back from its log."""
    log = folder / f"{folder.name}.log"
    return runner.figures(log.read_text(), log, expected, prefix=search.RESULT)


def bench_sides(folder, mode):
    """The bench's own bisection answer for each blown side, read back from its log."""
    labels = [f"rsense_{mode}_{side}_ohm" for side in read.SIDES]
    found = bench_log(folder, [name for label in labels for name in (label, f"{label}_place")])
    return {side: search.answer(found, label, *read.RANGE_OHM) for side, label in zip(read.SIDES, labels)}


def larger_side(values):
    """The side with the larger value, or 'tie' when the two lie within TIE of each other."""
    small, large = sorted(values.values())
    if large <= small * (1 + TIE):
        return "tie"
    return search.larger(values)[0]


def agrees(bench_value, second_value, relative=0.0, absolute=0.0):
    """True when the bench's figure lies within a relative or an absolute tolerance of the second method's."""
    return abs(bench_value - second_value) <= max(relative * abs(second_value), absolute)


def decision(found, label, read_name, vdd):
    """The value that a read's latch decided: 1 when SET alone rose past vdd/2, 0 when RESET alone, else None."""
    rose = {latch: found[f"{label}.{read_name}.{latch}_v"] > vdd / 2 for latch in LATCH}
    if rose["set"] == rose["reset"]:
        return None
    return int(rose["set"])


def misses(decided, wanted):
    """Reads whose decided value differs from the wanted one."""
    return sum(1 for read_name in wanted if decided[read_name] != wanted[read_name])


def settled(settle_mv, gap_mv):
    """True when the bit lines lie near their operating points at SAENb and the bench's settling agrees."""
    return gap_mv <= SETTLED_MV and 0 <= settle_mv <= gap_mv + SETTLE_ALLOWANCE_MV


def settling_samples():
    """Times of the second read, ns: SAENb falling, twice the settling window before it, and the window after it."""
    at = read.sense_time()
    return {"sensed": at, "longer": at - 2 * bench.SETTLE_WINDOW, "after": at + bench.SETTLE_WINDOW}


def together(*calls):
    """The results of the calls, run two at a time, each ngspice process on one thread. The calls must not fill
    the same entry of a fixture's cache."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def measured(netlist, name, folder):
    """read.measure on a column netlist at a corner."""
    corner = corners()[name]
    header = runner.header(corner, f"* read bench at {name}")
    return read.measure(netlist, header, folder, corner.vdd, seed=SEED)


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
            folder = column_netlist.parent / f"bench_{name}"
            print(f"read_second: read bench at {name}")
            cache[name] = measured(column_netlist, name, folder), folder
        return cache[name]

    return run


@pytest.fixture(scope="module")
def extracted_runs(extracted_column, tmp_path_factory):
    """read.measure on the extracted column at a corner, run once and kept with its folder."""
    cache = {}
    parent = tmp_path_factory.mktemp("read_second_extracted")

    def run(name):
        if name not in cache:
            folder = parent / f"bench_{name}"
            print(f"read_second: read bench on the extracted column at {name}")
            cache[name] = measured(extracted_column, name, folder), folder
        return cache[name]

    return run


@pytest.fixture(scope="module")
def steady_sweeps(column_netlist):
    """Operating points of the last row's read, each blown side swept and at SENSED_BLOWN_OHM, by corner and load."""
    cache = {}

    def run(name, mode):
        if (name, mode) not in cache:
            corner = corners()[name]
            column = bench.load(column_netlist)
            last = column.rows - 1
            resistances = sweep()
            points = [*enumerate(resistances), ("sensed", bench.SENSED_BLOWN_OHM)]
            runs = []
            for side in read.SIDES:
                value = int(side == "bl")
                fixed = {**read.word(column, 0, 1 - value, bench.INTACT_OHM, bench.BLOWN_OHM),
                         column.parameter(last, other_side(side)): bench.INTACT_OHM, "test": int(mode == "test")}
                blown = column.parameter(last, side)
                runs += [(f"{side}_{index}", bench.settings(column, {**fixed, blown: resistance}))
                         for index, resistance in points]
            print(f"read_second: {len(runs)} operating points at {name}, {mode} load")
            header = runner.header(corner, f"* operating points at {name}, {mode} load")
            found = operating_points(column, header, column_netlist.parent / f"points_{name}_{mode}", runs,
                                     [("bl_v", "v(BL)"), ("blb_v", "v(BLb)")], bench.SECOND)
            cache[(name, mode)] = resistances, found
        return cache[(name, mode)]

    return run


@pytest.fixture(scope="module")
def second_runs(column_netlist):
    """The bench's runs at fixed links rerun at a corner: bit-line maxima and latch outputs, run once."""
    cache = {}

    def run(name):
        if name not in cache:
            corner = corners()[name]
            column = bench.load(column_netlist)
            control, expected = [], []
            for label, values, _ in read.fixed_runs(column):
                control += search.run(values, SEED, bench.STOP, read.FINE_STEP_NS)
                for side, node in read.NODES.items():
                    control += [f"meas tran {side}_highest max v({node})",
                                f'echo "{search.RESULT}{label}.{side}_max_v = $&{side}_highest"']
                    expected.append(f"{label}.{side}_max_v")

                    # Bit lines at SAENb, twice the settling window before it, and the window after it
                    for what, time in settling_samples().items():
                        control += [f"meas tran {side}_{what} find v({node}) at={number(time)}n",
                                    f'echo "{search.RESULT}{label}.{side}_{what}_v = $&{side}_{what}"']
                        expected.append(f"{label}.{side}_{what}_v")

                # Latch outputs while SAENb is low in each read
                for read_name, start in READS:
                    low = f"from={number(start + bench.SAEN_FALL)}n to={number(start + bench.READ_END + bench.EDGE)}n"
                    for latch, node in LATCH.items():
                        control += [f"meas tran {latch}_highest max v({node}) {low}",
                                    f'echo "{search.RESULT}{label}.{read_name}.{latch}_v = $&{latch}_highest"']
                        expected.append(f"{label}.{read_name}.{latch}_v")
            print(f"read_second: second measurements of the runs at fixed links at {name}")
            header = runner.header(corner, f"* second measurements at {name}")
            text = bench.deck(f"second measurements on {column.name}", header, column, {}, control)
            cache[name] = runner.run(text, column_netlist.parent / f"second_{name}", expected, prefix=search.RESULT)
        return cache[name]

    return run


# Sensing resistance from the steady bit lines
def test_rsense_against_operating_points(column_netlist, bench_runs, steady_sweeps):
    name = "slow"

    # The bench, and each blown side swept with the last row's read held, interpolated to the sensed voltage
    (results, folder), (resistances, found) = together(partial(bench_runs, name),
                                                       partial(steady_sweeps, name, "normal"))
    bench_side = bench_sides(folder, "normal")
    points = sensing_points(resistances, found)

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
                                            - found[f"{side}_{index}.{other_side(side)}_v"]
                                            for index in range(len(resistances))], bench.SENSED_BLOWN_OHM)
                 for side in read.SIDES)
    print(f"read_second: {name} developed at {bench.SENSED_BLOWN_OHM:g} ohm: bench {results['developed_mv']:.6g} mV, "
          f"operating points {1000 * steady:.6g} mV")
    assert results["developed_mv"] == pytest.approx(1000 * steady, rel=DEVELOPED_TOLERANCE)


# Sensing resistance with the test load, and the ratio
@pytest.mark.parametrize("name", ["slow"], ids=["rsense_test_slow"])
def test_rsense_test_against_operating_points(bench_runs, steady_sweeps, name):
    (results, folder), test_sweep, normal_sweep = together(partial(bench_runs, name),
                                                           partial(steady_sweeps, name, "test"),
                                                           partial(steady_sweeps, name, "normal"))
    bench_side = bench_sides(folder, "test")
    points = sensing_points(*test_sweep)
    normal = sensing_points(*normal_sweep)
    ratio = max(points.values()) / max(normal.values())

    print(f"read_second: {name} bench rsense_test_ohm = {results['rsense_test_ohm']:.6g}, "
          f"operating points = {max(points.values()):.6g}")
    for side in read.SIDES:
        print(f"read_second: {name} {side} blown, test load: bench {bench_side[side]:.6g} ohm, "
              f"operating points {points[side]:.6g} ohm, ratio {bench_side[side] / points[side]:.4f}")
    print(f"read_second: larger side: bench {larger_side(bench_side)}, operating points {larger_side(points)}")
    print(f"read_second: {name} bench rsense_ratio = {results['rsense_ratio']:.6g}, operating points = {ratio:.6g}")

    # The bench's own figures from its answers, then against the sweeps
    assert results["rsense_test_ohm"] == pytest.approx(max(bench_side.values()), rel=1e-9)
    assert results["rsense_ratio"] == pytest.approx(results["rsense_test_ohm"] / results["rsense_normal_ohm"],
                                                    rel=1e-9)
    for side in read.SIDES:
        assert agrees(bench_side[side], points[side], RSENSE_TOLERANCE), side
    assert agrees(results["rsense_test_ohm"], max(points.values()), RSENSE_TOLERANCE)
    assert larger_side(bench_side) == larger_side(points)
    assert agrees(results["rsense_ratio"], ratio, RATIO_TOLERANCE)


# Common mode against the steady bit lines
@pytest.mark.parametrize("name", ["slow"], ids=["common_mode_slow"])
def test_common_mode_against_operating_points(bench_runs, steady_sweeps, name):
    (results, _), (_, found) = together(partial(bench_runs, name), partial(steady_sweeps, name, "normal"))
    means = {side: (found[f"{side}_sensed.bl_v"] + found[f"{side}_sensed.blb_v"]) / 2 for side in read.SIDES}
    for side in read.SIDES:
        print(f"read_second: {name} {side} blown at {bench.SENSED_BLOWN_OHM:g} ohm: operating point mean "
              f"{means[side]:.6g} V")
    steady = max(means.values())
    print(f"read_second: {name} bench common_mode_v = {results['common_mode_v']:.6g}, operating points = "
          f"{steady:.6g}")
    assert agrees(results["common_mode_v"], steady, COMMON_MODE_TOLERANCE)


# Peak link current against the steady current
@pytest.mark.parametrize("name", ["fast"], ids=["peak_fast_schematic"])
def test_peak_current_against_operating_points(column_netlist, bench_runs, name):
    corner = corners()[name]

    # Hold each normal read of the bench's peak runs, row 0 and then the last row, in each read
    column = bench.load(column_netlist)
    normal = [(label, values) for label, values, _ in read.fixed_runs(column) if label.startswith("peak_normal_")]
    echoes = [(f"{link}_v", f"abs(v({plus}) - v({minus}))") for link, (plus, minus) in column.links.items()]

    def held_in(read_name, start):
        print(f"read_second: operating points of the {read_name} read at {name}")
        header = runner.header(corner, f"* normal reads held in the {read_name} read at {name}")
        return operating_points(column, header, column_netlist.parent / f"current_{name}_{read_name}", normal,
                                echoes, start)

    (results, _), *held = together(partial(bench_runs, name),
                                   *(partial(held_in, read_name, start) for read_name, start in READS))
    steady = 0.0
    for (read_name, _), found in zip(READS, held):
        for label, values in normal:
            largest = max(found[f"{label}.{link}_v"] / values[link] * 1e6 for link in column.links)
            print(f"read_second: {label} in the {read_name} read: largest steady link current {largest:.6g} uA")
            steady = max(steady, largest)

    # Compare with the bench's peak, which adds the kickback at the SAENb edge
    peak = results["peak_link_current_ua"]
    print(f"read_second: {name} bench peak_link_current_ua = {peak:.6g}, steady = {steady:.6g}, "
          f"ratio {peak / steady:.4f}")
    assert steady <= peak <= PEAK_CEILING * steady


# Peak link current across the link resistor on the extracted column
@pytest.mark.parametrize("name", ["fast"], ids=["peak_fast_extracted"])
def test_peak_current_across_link_resistor(extracted_column, extracted_runs, name):
    corner = corners()[name]
    results, folder = extracted_runs(name)
    column = bench.load(extracted_column)
    found = bench_log(folder, read.expected(column))

    # The bench's peak run and link
    runs = {label: values for label, values, _ in read.fixed_runs(column) if label.startswith("peak_")}
    label, link = max(((label, link) for label in runs for link in column.links),
                      key=lambda pair: found[f"{pair[0]}.{pair[1]}_ua"])
    print(f"read_second: {name} extracted bench peak {found[f'{label}.{link}_ua']:.6g} uA in {link} of {label}")
    assert found[f"{label}.{link}_ua"] == results["peak_link_current_ua"]

    # The c extraction leaves the whole link in one resistor, from PD or PDb to the series source
    plus, _ = column.links[link]
    probe = f"{bench.PROBE}{link}"
    resistors = [line for line in column.lines if line.split()[1:3] == [plus, probe]]
    print(f"read_second: {link} resistor {resistors}, {column.heads:g} ohm of heads outside it")
    assert column.heads == 0 and len(resistors) == 1 and resistors[0].split()[3] == f"{{{link}}}"

    # Rerun the peak run with 2 ps steps, the current from the voltage across the resistor
    windows = [(start + bench.SAEN_FALL + PEAK_WINDOW_NS[0], start + bench.SAEN_FALL + PEAK_WINDOW_NS[1])
               for _, start in READS]
    control = [*search.run(runs[label], SEED, bench.STOP, PEAK_STEP_NS),
               f"let across_ua = abs(v({plus}) - v({probe})) / {number(runs[label][link])} * 1e6",
               "let whole_ua = vecmax(across_ua)",
               f'echo "{search.RESULT}whole_ua = $&whole_ua"']
    for index, (start, end) in enumerate(windows):
        control += [f"meas tran window_{index}_ua max across_ua from={number(start)}n to={number(end)}n",
                    f'echo "{search.RESULT}window_{index}_ua = $&window_{index}_ua"']
    print(f"read_second: {label} rerun at {name} in steps of {PEAK_STEP_NS * 1000:g} ps")
    header = runner.header(corner, f"* {label} across the {link} resistor at {name}")
    text = bench.deck(f"link current across the resistor on {column.name}", header, column, {}, control)
    expected = ["whole_ua", *(f"window_{index}_ua" for index in range(len(windows)))]
    second = runner.run(text, folder.parent / f"across_{name}", expected, prefix=search.RESULT)

    # The peak lies in a window about a SAENb falling edge and agrees with the bench's
    window = max(second[f"window_{index}_ua"] for index in range(len(windows)))
    for index, (start, end) in enumerate(windows):
        print(f"read_second: {name} across {link} from {start:g} to {end:g} ns: {second[f'window_{index}_ua']:.6g} uA")
    print(f"read_second: {name} bench peak_link_current_ua = {results['peak_link_current_ua']:.6g}, across the "
          f"resistor = {window:.6g}, whole run {second['whole_ua']:.6g}, ratio "
          f"{results['peak_link_current_ua'] / window:.4f}")
    assert second["whole_ua"] == pytest.approx(window, rel=1e-9)
    assert agrees(results["peak_link_current_ua"], window, PEAK_TOLERANCE)


# Bit errors against the latch's own decision
@pytest.mark.parametrize("name", ["slow"], ids=["bit_errors_slow"])
def test_bit_errors_against_latch_decisions(column_netlist, bench_runs, second_runs, name):
    corner = corners()[name]
    (results, folder), second = together(partial(bench_runs, name), partial(second_runs, name))
    column = bench.load(column_netlist)

    # Each counted run's two reads, against its word and against the inverted word
    for label, _, counted in read.fixed_runs(column):
        if not counted:
            continue
        value = int(label.rsplit("_", 1)[1])
        wanted = {"first": 1 - value, "second": value}
        inverted = {read_name: 1 - bit for read_name, bit in wanted.items()}
        decided = {read_name: decision(second, label, read_name, corner.vdd) for read_name, _ in READS}
        print(f"read_second: {name} {label}: latch decided {decided}, word {wanted}")
        assert misses(decided, wanted) == 0, label
        assert misses(decided, inverted) == len(READS), label
    print(f"read_second: {name} bench bit_errors = {results['bit_errors']:g}, latch decisions wrong = 0")
    assert results["bit_errors"] == 0

    # The bench's figures from its own samples, then with the two words' DOUT samples exchanged
    found = bench_log(folder, read.expected(column))
    assert read.figures(column, found, corner.vdd) == results
    exchanged = dict(found)
    for index in range(len(read.samples())):
        one, other = f"errors_0.dout_{index}_v", f"errors_1.dout_{index}_v"
        exchanged[one], exchanged[other] = found[other], found[one]
    wrong = read.figures(column, exchanged, corner.vdd)["bit_errors"]
    print(f"read_second: {name} bench bit_errors with the words' DOUT samples exchanged = {wrong:g}")
    assert wrong == 2 * len(read.samples())


# Highest bit line against a measure over each run
@pytest.mark.parametrize("name", ["slow"], ids=["bitline_max_slow"])
def test_bitline_max_against_measure(column_netlist, bench_runs, second_runs, name):
    (results, folder), second = together(partial(bench_runs, name), partial(second_runs, name))
    column = bench.load(column_netlist)
    found = bench_log(folder, read.expected(column))
    keys = [f"{label}.{side}_max_v" for label, _, _ in read.fixed_runs(column) for side in read.SIDES]
    for key in keys:
        print(f"read_second: {name} {key}: bench {found[key]:.6g} V, measure {second[key]:.6g} V")
        assert agrees(found[key], second[key], absolute=BITLINE_MAX_V), key
    highest = max(second[key] for key in keys)
    print(f"read_second: {name} bench bitline_max_v = {results['bitline_max_v']:.6g}, measure = {highest:.6g}")
    assert agrees(results["bitline_max_v"], highest, absolute=BITLINE_MAX_V)


# Settling against the held operating points
@pytest.mark.parametrize("name", ["slow"], ids=["settle_slow"])
def test_settle_against_operating_points(column_netlist, bench_runs, second_runs, name):
    corner = corners()[name]
    column = bench.load(column_netlist)

    # Each run at fixed links held 1 ns before SAENb falls in the second read, where the bench samples
    runs = [(label, values) for label, values, _ in read.fixed_runs(column)]

    def held():
        print(f"read_second: operating points of the runs at fixed links at {name}")
        header = runner.header(corner, f"* runs at fixed links held in the second read at {name}")
        return operating_points(column, header, column_netlist.parent / f"settle_{name}", runs,
                                [(f"{side}_v", f"v({node})") for side, node in read.NODES.items()], bench.SECOND)

    (results, folder), second, points = together(partial(bench_runs, name), partial(second_runs, name), held)
    found = bench_log(folder, read.expected(column))
    gap = 0.0
    for label, _ in runs:
        for side in read.SIDES:
            difference = 1000 * (found[f"{label}.{side}_sensed_v"] - points[f"{label}.{side}_v"])
            print(f"read_second: {name} {label} {side}: at SAENb {found[f'{label}.{side}_sensed_v']:.6g} V, "
                  f"operating point {points[f'{label}.{side}_v']:.6g} V, gap {difference:+.4f} mV")
            gap = max(gap, abs(difference))
    print(f"read_second: {name} bench settle_mv = {results['settle_mv']:.6g}, largest gap to the operating point = "
          f"{gap:.6g} mV")

    # A bit line within a fraction of a mV of its operating point at SAENb has little left to move, so the bench's
    # settle_mv may exceed that gap by no more than the allowance; twice the window starts as the loads turn on, and
    # the window on the wrong side of the edge ends after SAENb rises and the loads turn off, and the rerun below
    # shows that either moves a bit line by far more.
    assert settled(results["settle_mv"], gap)
    moved = {what: 1000 * max(abs(second[f"{label}.{side}_sensed_v"] - second[f"{label}.{side}_{what}_v"])
                              for label, _ in runs for side in read.SIDES) for what in ("longer", "after")}
    print(f"read_second: {name} settling over twice the window {moved['longer']:.6g} mV, over the window after "
          f"SAENb {moved['after']:.6g} mV")
    assert not settled(moved["longer"], gap) and not settled(moved["after"], gap)


# Each comparison refuses figures just past its tolerance
@pytest.mark.parametrize("relative, absolute, second", [
    (RSENSE_TOLERANCE, 0.0, 13664.0), (RATIO_TOLERANCE, 0.0, 7.9), (PEAK_TOLERANCE, 0.0, 191.8),
    (COMMON_MODE_TOLERANCE, 0.0, 0.142), (0.0, BITLINE_MAX_V, 1.18),
], ids=["rsense", "ratio", "peak", "common_mode", "bitline_max"])
def test_comparison_refuses_just_past_its_tolerance(relative, absolute, second):
    allowed = max(relative * second, absolute)
    for sign in (1, -1):
        inside, past = second + sign * 0.9 * allowed, second + sign * 1.1 * allowed
        print(f"second {second:g}: {inside:.6g} agrees {agrees(inside, second, relative, absolute)}, "
              f"{past:.6g} agrees {agrees(past, second, relative, absolute)}")
        assert agrees(inside, second, relative, absolute)
        assert not agrees(past, second, relative, absolute)


@pytest.mark.parametrize("settle_mv, gap_mv, expected", [
    (0.005, 0.05, True), (0.0, SETTLED_MV, True), (0.0, 1.1 * SETTLED_MV, False),
    (0.05 + 1.1 * SETTLE_ALLOWANCE_MV, 0.05, False), (-0.005, 0.05, False),
], ids=["settled", "gap_at_bound", "gap_past_bound", "settle_past_allowance", "negative_settle"])
def test_settle_check_refuses_past_its_bounds(settle_mv, gap_mv, expected):
    print(f"settle {settle_mv:g} mV, gap {gap_mv:g} mV: settled {settled(settle_mv, gap_mv)}")
    assert settled(settle_mv, gap_mv) is expected


@pytest.mark.parametrize("highest, value", [((1.07, 0.21), 1), ((0.21, 1.07), 0), ((1.07, 1.07), None),
                                            ((0.21, 0.21), None)], ids=["set", "reset", "both", "neither"])
def test_latch_decision(highest, value):
    found = {"run.second.set_v": highest[0], "run.second.reset_v": highest[1]}
    print(f"SET {highest[0]:g} V, RESET {highest[1]:g} V at 1.08 V: {decision(found, 'run', 'second', 1.08)}")
    assert decision(found, "run", "second", 1.08) == value
