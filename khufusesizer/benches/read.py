# Read bench

import sys

from . import column as bench
from . import runner, search
from .runner import number

# Sensing resistance search
RANGE_OHM = (200.0, 100e3)
STEPS = 14
SENSED_MV = 100.0

FIGURES = ("rsense_normal_ohm", "rsense_test_ohm", "rsense_ratio", "peak_link_current_ua", "settle_mv",
           "bitline_max_v", "bit_errors", "developed_mv", "common_mode_v", "rsense_normal_side_pct",
           "rsense_test_side_pct")
MODES = ("normal", "test")
SIDES = ("bl", "blb")
NODES = {"bl": "BL", "blb": "BLb"}
FINE_STEP_NS = 0.01
SEARCH_STEP_NS = 0.1
TIMEOUT = 3600


def word(column, row, value, intact, blown):
    """Link values of a row that holds a value: DOUT is 1 when the BL link is blown."""
    return {column.parameter(row, "bl"): blown if value else intact,
            column.parameter(row, "blb"): intact if value else blown}


def sense_time():
    return bench.SECOND + bench.SAEN_FALL


def fixed_runs(column):
    """Name, parameters and whether it counts bit errors, of each run at fixed links.

    Each measured read of the last row follows a read of row 0 that holds the opposite word with fully blown
    links, which leaves the intact side's bit line high.
    """
    last = column.rows - 1
    runs = []
    for mode in MODES:
        for value in (0, 1):
            values = {**word(column, 0, 1 - value, bench.LOW_INTACT_OHM, bench.BLOWN_OHM),
                      **word(column, last, value, bench.LOW_INTACT_OHM, bench.SENSED_BLOWN_OHM),
                      "test": int(mode == "test")}
            runs.append((f"peak_{mode}_{value}", bench.settings(column, values), False))
    for value in (0, 1):
        values = {**word(column, 0, 1 - value, bench.INTACT_OHM, bench.BLOWN_OHM),
                  **word(column, last, value, bench.INTACT_OHM, bench.SENSED_BLOWN_OHM)}
        runs.append((f"errors_{value}", bench.settings(column, values), True))
    return runs


def fixed_control(column, seed, names=None):
    """Control lines of the runs at fixed links, or of those named, echoing link currents, bit lines and DOUT."""
    lines = []
    at = sense_time()
    for name, values, _ in fixed_runs(column):
        if names is not None and name not in names:
            continue
        lines += [f"* {name}", *search.run(values, seed, bench.STOP, FINE_STEP_NS)]
        for link in column.links:
            lines.append(f"let link_ua = vecmax(abs({column.current(link)})) * 1e6")
            lines.append(f'echo "{search.RESULT}{name}.{link}_ua = $&link_ua"')
        for side, node in NODES.items():
            lines += [f"meas tran {side}_early find v({node}) at={number(at - bench.SETTLE_WINDOW)}n",
                      f"meas tran {side}_sensed find v({node}) at={number(at)}n",
                      f"let {side}_max = vecmax(v({node}))",
                      f'echo "{search.RESULT}{name}.{side}_early_v = $&{side}_early"',
                      f'echo "{search.RESULT}{name}.{side}_sensed_v = $&{side}_sensed"',
                      f'echo "{search.RESULT}{name}.{side}_max_v = $&{side}_max"']
        for index, time in enumerate(samples()):
            lines += [f"meas tran dout_{index} find v(DOUT) at={number(time)}n",
                      f'echo "{search.RESULT}{name}.dout_{index}_v = $&dout_{index}"']
    return lines


def samples():
    """DOUT sample times: just after SAENb falls and after it rises, in each of the two reads."""
    return [start + time for start in (bench.FIRST, bench.SECOND)
            for time in (bench.SAMPLE_AFTER_FALL, bench.SAMPLE_AFTER_RISE)]


def search_control(column, seed, modes=MODES):
    """Control lines of the bisections of the modes given, normal and test load, BL and BLb blown in turn."""
    last = column.rows - 1
    lines = []
    for mode in modes:
        for side in SIDES:
            value = int(side == "bl")
            other = "blb" if side == "bl" else "bl"
            fixed = {**word(column, 0, 1 - value, bench.INTACT_OHM, bench.BLOWN_OHM),
                     column.parameter(last, other): bench.INTACT_OHM, "test": int(mode == "test")}
            measure = [f"meas tran blown_v find v({NODES[side]}) at={number(sense_time())}n",
                       f"meas tran intact_v find v({NODES[other]}) at={number(sense_time())}n",
                       "let developed = blown_v - intact_v"]
            lines += search.bisection(f"rsense_{mode}_{side}_ohm", column.parameter(last, side), *RANGE_OHM, STEPS,
                                      bench.settings(column, fixed), seed, sense_time() + 0.5, SEARCH_STEP_NS,
                                      measure, "developed", SENSED_MV / 1000)
    return lines


def expected(column):
    names = []
    for name, values, _ in fixed_runs(column):
        names += [f"{name}.{link}_ua" for link in column.links]
        names += [f"{name}.{side}_{what}_v" for side in SIDES for what in ("early", "sensed", "max")]
        names += [f"{name}.dout_{index}_v" for index in range(len(samples()))]
    for mode in MODES:
        for side in SIDES:
            names += [f"rsense_{mode}_{side}_ohm", f"rsense_{mode}_{side}_ohm_place"]
    return names


def figures(column, found, vdd):
    """The read figures from the echoed results of one run of the deck."""
    results = {}

    # Sensing resistances, the larger side kept, and how far BL blown reads above BLb blown
    for mode in MODES:
        sides = {side: search.answer(found, f"rsense_{mode}_{side}_ohm", *RANGE_OHM, " ohm") for side in SIDES}
        results[f"rsense_{mode}_ohm"] = search.larger(sides)[1]
        results[f"rsense_{mode}_side_pct"] = side_difference(sides)
    results["rsense_ratio"] = results["rsense_test_ohm"] / results["rsense_normal_ohm"]

    # Link current over the reads with the intact link at 50 ohm, and bit lines and settling over every fixed run
    runs = fixed_runs(column)
    results["peak_link_current_ua"] = max(found[f"{name}.{link}_ua"] for name, _, _ in runs if name.startswith("peak_")
                                          for link in column.links)
    results["bitline_max_v"] = max(found[f"{name}.{side}_max_v"] for name, _, _ in runs for side in SIDES)
    results["settle_mv"] = 1000 * max(abs(found[f"{name}.{side}_sensed_v"] - found[f"{name}.{side}_early_v"])
                                      for name, _, _ in runs for side in SIDES)

    # DOUT against the word read, first row 0's opposite word and then the last row's
    errors = 0
    developed, common = [], []
    for name, values, counted in runs:
        if not counted:
            continue
        value = int(name.rsplit("_", 1)[1])
        wanted = [1 - value, 1 - value, value, value]
        read = [int(found[f"{name}.dout_{index}_v"] > vdd / 2) for index in range(len(wanted))]
        errors += sum(1 for got, want in zip(read, wanted) if got != want)
        blown, intact = ("bl", "blb") if value else ("blb", "bl")
        developed.append(1000 * (found[f"{name}.{blown}_sensed_v"] - found[f"{name}.{intact}_sensed_v"]))
        common.append((found[f"{name}.{blown}_sensed_v"] + found[f"{name}.{intact}_sensed_v"]) / 2)
    results["bit_errors"] = errors
    results["developed_mv"] = min(developed)
    results["common_mode_v"] = max(common)
    return results


def side_difference(sides):
    """BL blown against BLb blown, in percent of their mean: positive when BL blown senses the higher resistance."""
    bl, blb = sides["bl"], sides["blb"]
    return 200 * (bl - blb) / (bl + blb)


def measure(netlist, header, folder, vdd, seed, cell=None):
    """Run the read bench on a column netlist at one corner and return its figures."""
    column = bench.load(netlist, cell)
    control = [*search.declare(), *fixed_control(column, seed), *search_control(column, seed)]
    text = bench.deck(f"read bench on {column.name}", header, column, {}, control)
    found = runner.run(text, folder, expected(column), timeout=TIMEOUT, prefix=search.RESULT)
    return figures(column, found, vdd)


def main():
    return bench.command(measure, "read", FIGURES)


if __name__ == "__main__":
    sys.exit(main())
