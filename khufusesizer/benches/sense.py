# Sense bench

import sys

from . import column as bench
from . import read, runner, search
from .runner import BenchError, number

# Offset search on the forced bit lines, after a decision that leaves the latch at 0 or at 1
RANGE_V = (-0.064, 0.064)
STEPS = 10
PRIME_V = 0.1
STEP_NS = 0.02
DECIDED_AT = bench.OFFSET_STOP - 0.1
FIGURES = ("offset_per_dv", "offset_mv", "hysteresis_mv", "developed_mv", "common_mode_v")
TIMEOUT = 1800


def developed_runs(column):
    """Normal reads of the last row with the blown link at 2 kohm against 200 ohm, both data values."""
    return [(name, values) for name, values, counted in read.fixed_runs(column) if counted]


def develop_control(column, seed):
    """Control lines that measure both bit lines at SAENb in each read, and set the forced common mode."""
    lines = []
    for name, values in developed_runs(column):
        lines += [f"* {name}", *search.run(values, seed, read.sense_time() + 0.5, read.SEARCH_STEP_NS)]
        for side, node in read.NODES.items():
            lines += [f"meas tran {side}_sensed find v({node}) at={number(read.sense_time())}n",
                      f"let {name}_{side} = {side}_sensed",
                      f'echo "{search.RESULT}{name}.{side}_sensed_v = $&{side}_sensed"']
    names = [f"{name}_{side}" for name, _ in developed_runs(column) for side in read.NODES]
    lines.append(f"let common_mode = ({' + '.join(names)}) / {len(names)}")
    lines.append(f'echo "{search.RESULT}common_mode_v = $&common_mode"')
    return lines, names


def offset_control(column, seed, vdd):
    """Control lines that bisect the forced differential at the common mode for DOUT's change.

    The latch holds the last read's word, which moves the decision by about a millivolt, so the search
    runs once after a 0 and once after a 1.
    """
    lines = []
    for value in (0, 1):
        fixed = bench.settings(column, {"read": 0, "force": 1, "vprime": PRIME_V if value else -PRIME_V})
        fixed["vcommon"] = "$&common_mode"
        measure = [f"meas tran decision find v(DOUT) at={number(DECIDED_AT)}n"]
        lines += search.bisection(f"offset_after_{value}_v", "vdiff", *RANGE_V, STEPS, fixed, seed, bench.OFFSET_STOP,
                                  STEP_NS, measure, "decision", vdd / 2, log_scale=False)
    return lines


def measure(netlist, header, folder, vdd, seed, cell=None):
    """Run the sense bench for one sample at one corner and return its figures."""
    column = bench.load(netlist, cell)
    developed, names = develop_control(column, seed)
    control = [*search.declare(), *[f"let {name} = 0" for name in names], "let common_mode = 0", *developed,
               *offset_control(column, seed, vdd)]
    text = bench.deck(f"sense bench on {column.name}, seed {seed}", header, column, {}, control)
    expected = [f"{name}.{side}_sensed_v" for name, _ in developed_runs(column) for side in read.NODES]
    offsets = [f"offset_after_{value}_v{place}" for value in (0, 1) for place in ("", "_place")]
    found = runner.run(text, folder, [*expected, "common_mode_v", *offsets], timeout=TIMEOUT, prefix=search.RESULT)
    return figures(column, found)


def decisions(netlist, header, folder, vdd, seed, common_mode, differentials, after):
    """DOUT's decision (True for 1) at each forced differential, after a decision that left DOUT at 'after'."""
    column = bench.load(netlist)
    control = []
    for index, differential in enumerate(differentials):
        values = bench.settings(column, {"read": 0, "force": 1, "vprime": PRIME_V if after else -PRIME_V,
                                         "vcommon": common_mode, "vdiff": differential})
        control += [*search.run(values, seed, bench.OFFSET_STOP, STEP_NS),
                    f"meas tran decision find v(DOUT) at={number(DECIDED_AT)}n",
                    f'echo "{search.RESULT}decision_{index}_v = $&decision"']
    text = bench.deck(f"sense decisions on {column.name}, seed {seed}", header, column, {}, control)
    found = runner.run(text, folder, [f"decision_{index}_v" for index in range(len(differentials))],
                       timeout=TIMEOUT, prefix=search.RESULT)
    return [found[f"decision_{index}_v"] > vdd / 2 for index in range(len(differentials))]


def figures(column, found):
    """Offset over the smaller differential that the two reads develop at SAENb."""
    developed = []
    for name, values in developed_runs(column):
        blown, intact = ("bl", "blb") if name.endswith("_1") else ("blb", "bl")
        developed.append(found[f"{name}.{blown}_sensed_v"] - found[f"{name}.{intact}_sensed_v"])
    least = min(developed)
    if least <= 0:
        raise BenchError("sense bench", f"a read developed {least * 1000:.3g} mV of the wrong sign at SAENb")
    after = [search.answer(found, f"offset_after_{value}_v", *RANGE_V, " V") for value in (0, 1)]
    offset = sum(after) / 2
    return {"offset_per_dv": offset / least, "offset_mv": offset * 1000, "hysteresis_mv": (after[1] - after[0]) * 1000,
            "developed_mv": least * 1000, "common_mode_v": found["common_mode_v"]}


def main():
    return bench.command(measure, "sense", FIGURES)


if __name__ == "__main__":
    sys.exit(main())
