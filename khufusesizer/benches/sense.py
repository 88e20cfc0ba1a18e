# Sense bench

import sys

from . import column as bench
from . import read, runner, search
from .runner import BenchError, number

# Offset search on the forced bit lines, after a decision that leaves the latch at 0 or at 1
RANGE_V = (-0.064, 0.064)
STEPS = 10
STEP_NS = 0.02

# SAENb low for each decision, ns. At the slow corner a decision near the offset takes longer than 2.5 ns, and a
# sample taken before it ends reads the latch's old word, so the window is longer than in a read.
LOW_NS = 4.0
SAMPLE_BEFORE_RISE_NS = 0.1

# Bisection: one transient a step, a decision at PRIME_V first to set the latch
PRIME_V = 0.1
PRIMED_FALL_NS = 1.0
PRIMED_PERIOD_NS = LOW_NS + 1.5
PRIMED_STOP_NS = PRIMED_PERIOD_NS + PRIMED_FALL_NS + LOW_NS
DECIDED_AT = PRIMED_STOP_NS - SAMPLE_BEFORE_RISE_NS

# One-transient search: a cycle of SAENb for each decision, ns
LEAD_NS = 1.5
PULSE_NS = 0.3
SETUP_AFTER_RISE_NS = 0.6
FORCE_NS = 0.4
CYCLE_NS = LOW_NS + 1.8
ACCUMULATOR_F = 1e-12
FORCE_OHM = 100
HOLD_SIEMENS = 0.1

# A decision still between the rails at its sample counts by the side of VDD/2 it lies on, as in the bisection.
# Near the offset the latch can take longer than the window, which costs at most that step, so such a decision
# is refused only when its differential lay farther than this from the answer.
UNDECIDED_MV = 0.5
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
        lines += search.bisection(f"offset_after_{value}_v", "vdiff", *RANGE_V, STEPS, fixed, seed, PRIMED_STOP_NS,
                                  STEP_NS, measure, "decision", vdd / 2, log_scale=False)
    return lines


def primed_sources():
    """SAENb and the forced bit lines of a bisection step: a decision at vprime, then one at vdiff."""
    edge = bench.EDGE
    saen = bench.pulses(PRIMED_FALL_NS, PRIMED_FALL_NS + LOW_NS, "0", "{-vdd*(1-read)}", (0, PRIMED_PERIOD_NS))
    change = PRIMED_PERIOD_NS - edge

    def steps(first, second):
        return f"0 {first} {number(change)}n {first} {number(change + edge)}n {second}"

    return [f"Vsaen_alone SAENb SAEN_READ PWL({saen})",
            f"Vforce FORCE_BL 0 PWL({steps('{vcommon+vprime/2}', '{vcommon+vdiff/2}')})",
            f"Vforceb FORCE_BLb 0 PWL({steps('{vcommon-vprime/2}', '{vcommon-vdiff/2}')})"]


def cycles():
    """(end or step, latch word before the decision) of each decision of the one-transient search.

    Both ends of the range come first, after a 0 and after a 1, and then the steps of the two searches alternate.
    """
    ends = [(end, after) for end in ("high", "low") for after in (0, 1)]
    return ends + [(step, after) for step in range(STEPS) for after in (0, 1)]


def cycle_start(index):
    return LEAD_NS + index * CYCLE_NS


def search_stop():
    return cycle_start(len(cycles()) - 1) + LOW_NS + SETUP_AFTER_RISE_NS + bench.EDGE


def _levels(initial, changes):
    """PWL points of a line that holds 'initial' and moves to each (time, value) of 'changes' over one edge."""
    points = [f"0 {initial}"]
    for time, value in changes:
        points += [f"{number(time)}n {points[-1].split()[1]}", f"{number(time + bench.EDGE)}n {value}"]
    return " ".join(points)


def search_sources(vdd):
    """Sources of the one-transient search.

    Each decision's differential is the range's middle plus the accumulator of its search (ACC0 after a 0, ACC1
    after a 1), or one end of the range. After each step's decision a current pulse moves that accumulator by
    the next bisection step, down when DOUT is 1 and up when it is 0, so the accumulator ends at the answer that
    a bisection of the same range and count gives. While SAENb is high before each decision, DOUT is forced to
    the latch word that the decision must follow through FORCE_OHM.
    """
    low, high = RANGE_V
    middle, width = (low + high) / 2, high - low
    plan = cycles()
    saen, word, force, end, rate = [], [], [], [], {0: [], 1: []}
    select = {0: [], 1: []}

    def setup(time, index):
        kind, after = plan[index]
        word.append((time, "{vdd}" if after else "0"))
        end.append((time, number(high - middle if kind == "high" else low - middle if kind == "low" else 0)))
        for value in (0, 1):
            select[value].append((time, int(kind not in ("high", "low") and after == value)))
        force.extend([(time + bench.EDGE, 1), (time + bench.EDGE + FORCE_NS, 0)])

    # Lead: set up the first decision with SAENb high
    setup(bench.EDGE, 0)
    for index, (kind, after) in enumerate(plan):
        start = cycle_start(index)
        saen.extend([(start, "{-vdd*(1-read)}"), (start + LOW_NS, "0")])
        if kind not in ("high", "low"):
            amplitude = width / 2 ** (kind + 2) / (PULSE_NS * 1e-9)
            rise = start + LOW_NS + bench.EDGE
            rate[after].extend([(rise, number(amplitude)), (rise + PULSE_NS, 0)])
        if index + 1 < len(plan):
            setup(start + LOW_NS + SETUP_AFTER_RISE_NS, index + 1)

    # Hold DOUT's side of VDD/2 at each sample, so that the step follows the decision as it was sampled
    track = ["0 0"]
    for index in range(len(plan)):
        sample = cycle_start(index) + LOW_NS - SAMPLE_BEFORE_RISE_NS
        track += [f"{number(sample - 0.3)}n 0", f"{number(sample - 0.25)}n 1", f"{number(sample)}n 1",
                  f"{number(sample + 0.02)}n 0"]
    sign = "(v(HELD) > 0.5 ? -1 : 1)"
    lines = [f"Vtrack TRACK 0 PWL({' '.join(track)})", f"Chold HELD 0 {number(ACCUMULATOR_F)}",
             f"Bhold 0 HELD I = v(TRACK) * {number(HOLD_SIEMENS)} * ((v(DOUT) > {number(vdd / 2)} ? 1 : 0) - v(HELD))",
             f"Vsaen_alone SAENb SAEN_READ PWL({_levels(0, saen)})",
             f"Vforce_word FORCE_WORD 0 PWL({_levels(0, word)})",
             f"Vforce_on FORCE_ON 0 PWL({_levels(0, force)})",
             f"Bforce_dout DOUT 0 I = v(FORCE_ON) * (v(DOUT) - v(FORCE_WORD)) / {FORCE_OHM}",
             f"Vend END 0 PWL({_levels(0, end)})"]
    for value in (0, 1):
        lines += [f"Vselect{value} SELECT{value} 0 PWL({_levels(0, select[value])})",
                  f"Vrate{value} RATE{value} 0 PWL({_levels(0, rate[value])})",
                  f"Cacc{value} ACC{value} 0 {number(ACCUMULATOR_F)}",
                  f"Bstep{value} 0 ACC{value} I = {number(ACCUMULATOR_F)} * v(RATE{value}) * {sign}"]
    lines += [f"Bdiff DIFF 0 V = {number(middle)} + v(END) + v(SELECT0) * v(ACC0) + v(SELECT1) * v(ACC1)",
              "Bforce FORCE_BL 0 V = {vcommon} + v(DIFF) / 2", "Bforceb FORCE_BLb 0 V = {vcommon} - v(DIFF) / 2"]
    return lines


def search_control(column, seed):
    """Control lines of the one-transient search: echo DOUT at each decision and each accumulator at the end."""
    values = bench.settings(column, {"read": 0, "force": 1})
    values["vcommon"] = "$&common_mode"
    lines = ["* Offset search in one transient", *search.run(values, seed, search_stop(), STEP_NS)]
    for index in range(len(cycles())):
        at = cycle_start(index) + LOW_NS - SAMPLE_BEFORE_RISE_NS
        lines += [f"meas tran decision_{index} find v(DOUT) at={number(at)}n",
                  f"meas tran tested_{index} find v(DIFF) at={number(at)}n",
                  f'echo "{search.RESULT}decision_{index}_v = $&decision_{index}"',
                  f'echo "{search.RESULT}tested_{index}_v = $&tested_{index}"']
    for value in (0, 1):
        lines += [f"meas tran accumulator_{value} find v(ACC{value}) at={number(search_stop())}n",
                  f'echo "{search.RESULT}accumulator_{value}_v = $&accumulator_{value}"']
    return lines


def search_names():
    return [f"{what}_{index}_v" for index in range(len(cycles())) for what in ("decision", "tested")] + \
        [f"accumulator_{value}_v" for value in (0, 1)]


def search_answers(found, vdd, source="sense bench"):
    """The searched offsets after a 0 and after a 1, with their place against the range, as a bisection gives.

    A decision that left DOUT between a quarter and three quarters of VDD had not ended when it was sampled. It
    is refused when its differential lay more than UNDECIDED_MV from its search's answer, or when it tested an
    end of the range.
    """
    middle = sum(RANGE_V) / 2
    answers = {value: middle + found[f"accumulator_{value}_v"] for value in (0, 1)}
    decided = {}
    for index, (kind, after) in enumerate(cycles()):
        level, tested = found[f"decision_{index}_v"], found[f"tested_{index}_v"]
        if vdd / 4 < level < 3 * vdd / 4:
            distance = abs(tested - answers[after]) * 1000
            if kind in ("high", "low") or distance > UNDECIDED_MV:
                raise BenchError(source, f"decision {index} of the offset search left DOUT at {level:.3g} V, "
                                         f"between the rails, {distance:.3g} mV from the answer, so it had not "
                                         f"ended {LOW_NS:g} ns after SAENb fell")
        decided[(kind, after)] = level > vdd / 2
    results = {}
    for value in (0, 1):
        above = not decided[("high", value)]
        below = decided[("low", value)]
        results[f"offset_after_{value}_v"] = answers[value]
        results[f"offset_after_{value}_v_place"] = 2 if above and below else search.ABOVE if above \
            else search.BELOW if below else search.INSIDE
    return results


def measure(netlist, header, folder, vdd, seed, cell=None):
    """Run the sense bench for one sample at one corner and return its figures, searching in one transient."""
    column = bench.load(netlist, cell)
    developed, names = develop_control(column, seed)
    control = [*search.declare(), *[f"let {name} = 0" for name in names], "let common_mode = 0", *developed,
               *search_control(column, seed)]
    text = bench.deck(f"sense bench on {column.name}, seed {seed}", header, column, {}, control,
                      search_sources(vdd))
    expected = [f"{name}.{side}_sensed_v" for name, _ in developed_runs(column) for side in read.NODES]
    found = runner.run(text, folder, [*expected, "common_mode_v", *search_names()], timeout=TIMEOUT,
                       prefix=search.RESULT)
    return figures(column, {**found, **search_answers(found, vdd, folder)})


def measure_by_bisection(netlist, header, folder, vdd, seed, cell=None):
    """The same sample's figures with a transient for each step of the offset search, the second method."""
    column = bench.load(netlist, cell)
    developed, names = develop_control(column, seed)
    control = [*search.declare(), *[f"let {name} = 0" for name in names], "let common_mode = 0", *developed,
               *offset_control(column, seed, vdd)]
    text = bench.deck(f"sense bench on {column.name}, seed {seed}, by bisection", header, column, {}, control,
                      primed_sources())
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
        control += [*search.run(values, seed, PRIMED_STOP_NS, STEP_NS),
                    f"meas tran decision find v(DOUT) at={number(DECIDED_AT)}n",
                    f'echo "{search.RESULT}decision_{index}_v = $&decision"']
    text = bench.deck(f"sense decisions on {column.name}, seed {seed}", header, column, {}, control,
                      primed_sources())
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
