# Operating-point trials of the read path

import functools
import math
from dataclasses import dataclass

from ..benches import column as bench
from ..benches import pelgrom, read, runner
from ..benches.runner import BenchError, number
from ..errors import InputError

# Blown-link sweeps, ohm: start, stop and step of each load's DC sweep
SWEEPS = {"normal": (200.0, 5000.0, 20.0), "test": (200.0, 50000.0, 200.0)}
SENSED_V = read.SENSED_MV / 1000

# Decision transient: two reads, the last row's word 1 after the latch starts at 0, then row 0's word 0. The peak
# transient runs on through the same rows read with the test load.
STEP_NS = 0.2
STOP_NS = bench.STOP
PEAK_STOP_NS = 4 * bench.PERIOD
RESULT = "result "


@dataclass(frozen=True)
class Factors:
    """Factors that turn the trial's runs into the benches' figures, each with the measurement it came from.

    kickback multiplies the trial's transient peak link current. latch_mv is the offset sigma, referred to the
    input, that sa_dff's devices other than its input pair add to the pair's own Pelgrom estimate.
    """

    kickback: float
    latch_mv: float
    kickback_source: str
    latch_source: str
    wire_ff: float = bench.BITCELL_BL_WIRE_FF
    wire_source: str = "the sum of Magic's capacitances on BL in the extracted efuse_bitcell, as the read bench takes it"


# Measured by studies/sizer_factors/run.py on the schematic efuse_column_4 of sizing/efuse_otp_4x8.sizes.yaml
STUDY = "python3 studies/sizer_factors/run.py on commit 2dec043"

# The read bench's peak link current over the trial's at fast. The trial takes the largest link current of its four
# reads at a 0.2 ns step, where the bench takes its eight reads at 0.01 ns.
BENCH_PEAK_UA = 197.914
TRIAL_PEAK_UA = 198.462
KICKBACK = BENCH_PEAK_UA / TRIAL_PEAK_UA
KICKBACK_SOURCE = (f"read bench's peak link current over the trial's transient peak at fast, {BENCH_PEAK_UA:g} over "
                   f"{TRIAL_PEAK_UA:g} uA ({STUDY})")

# Offset sigma of the sense bench over seeds 1 to 48 at tt, and the input pair (2/0.5 um) that it was measured with.
# Sizing the input pair and the latch pairs of this cell together moved the sigma over the same seeds as the pair's
# term alone predicts, so the rest of the cell adds a sigma that the read variables do not change.
MEASURED_OFFSET_MV = 7.06477
MEASURED_PAIR = ("sg13_lv_pmos", 2.0, 0.5)
LATCH_SOURCE = (f"sense bench offset sigma over seeds 1 to 48 at tt, {MEASURED_OFFSET_MV:g} mV, less the "
                f"{MEASURED_PAIR[1]:g}/{MEASURED_PAIR[2]:g} um input pair's Pelgrom estimate in quadrature ({STUDY})")


@functools.cache
def mismatch(model, process):
    return pelgrom.kit_mismatch(model, process)


def pair_sigma(model, width, length, process):
    """One-sigma Pelgrom offset in V of a pair of the kit's model."""
    return mismatch(model, process).pair(width, length)


def latch_offset_mv():
    """The offset sigma in mV that the rest of sa_dff adds to the input pair's, from the measurement."""
    pair = pair_sigma(*MEASURED_PAIR, "tt") * 1000
    if MEASURED_OFFSET_MV <= pair:
        raise InputError("sizer", f"the measured offset sigma {MEASURED_OFFSET_MV:g} mV lies at or below the input "
                                  f"pair's own estimate of {pair:.3g} mV")
    return math.sqrt(MEASURED_OFFSET_MV ** 2 - pair ** 2)


def starting_factors():
    return Factors(KICKBACK, latch_offset_mv(), KICKBACK_SOURCE, LATCH_SOURCE)


def offset_sigma(sizes, process, factors):
    """Estimated input-referred offset sigma of sa_dff in V: the input pair's Pelgrom term and the rest's."""
    pair = sizes["sa_dff"]["MP2"]
    return math.hypot(pair_sigma(pair["model"], pair["w_um"], pair["l_um"], process), factors.latch_mv / 1000)


def element(column, parameter):
    """The name of the resistor that a link's parameter sets."""
    value = f"{{{parameter}}}"
    for line in column.lines:
        tokens = line.split()
        if tokens and tokens[0][0].lower() == "r" and tokens[-1] == value:
            return tokens[0]
    raise BenchError(column.name, f"holds no resistor set by {parameter}")


def sources(column, corner):
    """Supplies and control lines: DC values hold a read of the last row, PWL values give four reads.

    The first two reads, the last row then row 0, use the normal load, and the decisions are taken from them. The
    third and fourth read the same rows with the test load, for the peak link current alone.
    """
    vdd = number(corner.vdd)
    last = column.rows - 1
    normal, test = (bench.FIRST, bench.SECOND), (2 * bench.PERIOD, 3 * bench.PERIOD)
    every = (*normal, *test)
    lines = [*bench.supplies(vdd, number(corner.vio)), "* Control lines"]
    lines.append(f"Vpre PRECHARGE 0 DC 0 "
                 f"PWL({bench.pulses(bench.PRECHARGE_RISE, bench.PRECHARGE_FALL, '0', vdd, every)})")
    lines.append(f"Vrwl{last} RWL[{last}] 0 DC {vdd} "
                 f"PWL({bench.pulses(bench.RWL_RISE, bench.READ_END, '0', vdd, every[0::2])})")
    lines.append(f"Vrwl0 RWL[0] 0 DC 0 PWL({bench.pulses(bench.RWL_RISE, bench.READ_END, '0', vdd, every[1::2])})")
    lines += [f"Vrwl{row} RWL[{row}] 0 0" for row in range(1, last)]
    lines += [f"Vwwl{row} WWL[{row}] 0 0" for row in range(column.rows)]
    lines.append(f"Vnormal LOADb_NORMAL 0 DC 0 "
                 f"PWL({bench.pulses(bench.PRECHARGE_FALL, bench.READ_END, vdd, '0', normal)})")
    lines.append(f"Vtest LOADb_TEST 0 DC {vdd} PWL({bench.pulses(bench.PRECHARGE_FALL, bench.READ_END, vdd, '0', test)})")
    lines.append(f"Vsaen SAENb 0 DC {vdd} PWL({bench.pulses(bench.SAEN_FALL, bench.READ_END, vdd, '0', every)})")
    lines += ["Cdout DOUT 0 5f", ""]

    # Bit-line wire of the schematic column, as the read bench gives it
    wire = bench.BITCELL_BL_WIRE_FF * column.rows
    lines += [f"* Bit-line wire of {column.rows} extracted bit cells", f"Cwire BL 0 {wire:g}f",
              f"Cwireb BLb 0 {wire:g}f", "", "* The latch holds 0 before the first read",
              f".ic v(DOUT)=0 v(DOUTb)={vdd}", ""]
    return lines


def crossing(label, resistor, sweep):
    """Control lines of a DC sweep of the blown link, echoing where BL rises SENSED_V above BLb.

    The place is -1 when the sweep's first point is already past the crossing and 1 when its last is not.
    """
    start, stop, step = sweep
    return [f"dc {resistor} {number(start)} {number(stop)} {number(step)}",
            "let developed = v(BL) - v(BLb)",
            "let points = length(developed)",
            f"let {label} = {number(stop)}",
            f"let {label}_place = 0",
            f"if developed[0] ge {number(SENSED_V)}",
            f"let {label} = {number(start)}",
            f"let {label}_place = -1",
            "else",
            f"if developed[points - 1] lt {number(SENSED_V)}",
            f"let {label}_place = 1",
            "else",
            f"meas dc {label}_found when developed={number(SENSED_V)} cross=1",
            f"let {label} = {label}_found",
            "end",
            "end",
            f'echo "{RESULT}{label} = $&{label}"',
            f'echo "{RESULT}{label}_place = $&{label}_place"']


def steady(label, column, resistors, intact, blown):
    """Control lines of an operating point with the last row's BL link intact, echoing its current in uA."""
    last = column.rows - 1
    parameter = column.parameter(last, "bl")
    return [f"alter {resistors[(last, 'bl')]} = {number(intact)}",
            f"alter {resistors[(last, 'blb')]} = {number(blown)}",
            "op",
            f"let {label} = abs({column.current(parameter)}) * 1e6",
            f'echo "{RESULT}{label} = $&{label}"']


def words(column, resistors, intact):
    """Control lines that give the last row word 1 and row 0 word 0, the blown links at 2 kohm."""
    last = column.rows - 1
    return [f"alter {resistors[(last, 'bl')]} = {number(bench.SENSED_BLOWN_OHM)}",
            f"alter {resistors[(last, 'blb')]} = {number(intact)}",
            f"alter {resistors[(0, 'bl')]} = {number(intact)}",
            f"alter {resistors[(0, 'blb')]} = {number(bench.SENSED_BLOWN_OHM)}"]


def peak(column, resistors):
    """Control lines of the four reads with the intact links at 50 ohm, echoing the largest link current in uA."""
    last = column.rows - 1
    currents = [f"vecmax(abs({column.current(column.parameter(row, side))}))"
                for row in (last, 0) for side in ("bl", "blb")]
    lines = [*words(column, resistors, bench.LOW_INTACT_OHM), f"tran {number(STEP_NS)}n {number(PEAK_STOP_NS)}n",
             f"let peak_ua = {currents[0]} * 1e6"]
    for current in currents[1:]:
        lines += [f"if {current} * 1e6 gt peak_ua", f"let peak_ua = {current} * 1e6", "end"]
    return [*lines, f'echo "{RESULT}peak_ua = $&peak_ua"']


def decisions(column, corner, resistors):
    """Control lines of the two reads, echoing the bit lines at SAENb, DOUT's samples and each decision time."""
    half = number(corner.vdd / 2)
    lines = [*words(column, resistors, bench.INTACT_OHM), f"tran {number(STEP_NS)}n {number(STOP_NS)}n"]
    for index, start in enumerate((bench.FIRST, bench.SECOND)):
        sense_at = start + bench.SAEN_FALL
        lines += [f"meas tran bl_{index} find v(BL) at={number(sense_at)}n",
                  f"meas tran blb_{index} find v(BLb) at={number(sense_at)}n",
                  f'echo "{RESULT}bl_{index}_v = $&bl_{index}"',
                  f'echo "{RESULT}blb_{index}_v = $&blb_{index}"']
        for moment, time in (("fall", bench.SAMPLE_AFTER_FALL), ("rise", bench.SAMPLE_AFTER_RISE)):
            lines += [f"meas tran dout_{index}_{moment} find v(DOUT) at={number(start + time)}n",
                      f'echo "{RESULT}dout_{index}_{moment}_v = $&dout_{index}_{moment}"']

        # Time from SAENb falling to DOUT crossing VDD/2, where DOUT held the other word before the read and holds
        # this read's word at the sample
        edge = "rise" if index == 0 else "fall"
        if index == 0:
            changed = f"(dout_0_fall gt {half})"
        else:
            changed = f"(dout_1_fall lt {half}) * (dout_0_rise gt {half})"
        lines += [f"let decision_{index} = -1",
                  f"let changed_{index} = {changed}",
                  f"if changed_{index} gt 0.5",
                  f"meas tran decided_{index} when v(DOUT)={half} {edge}=1 from={number(sense_at)}n",
                  f"let decision_{index} = (decided_{index} - {number(sense_at)}e-9) * 1e9",
                  "end",
                  f'echo "{RESULT}decision_{index}_ns = $&decision_{index}"']
    return lines


def deck(column, corner, title):
    """The whole trial deck of a column at a corner."""
    resistors = {(row, side): element(column, column.parameter(row, side))
                 for row in range(column.rows) for side in ("bl", "blb")}
    last = column.rows - 1
    control = [*crossing("normal_ohm", resistors[(last, "bl")], SWEEPS["normal"]),
               f"alter Vnormal dc = {number(corner.vdd)}", "alter Vtest dc = 0",
               *crossing("test_ohm", resistors[(last, "bl")], SWEEPS["test"]),
               *steady("test_ua", column, resistors, bench.LOW_INTACT_OHM, bench.SENSED_BLOWN_OHM),
               "alter Vnormal dc = 0", f"alter Vtest dc = {number(corner.vdd)}",
               *steady("normal_ua", column, resistors, bench.LOW_INTACT_OHM, bench.SENSED_BLOWN_OHM),
               *peak(column, resistors), *decisions(column, corner, resistors)]
    parameters = ".param " + " ".join(f"{column.parameter(row, side)}={number(bench.INTACT_OHM)}"
                                      for row in range(column.rows) for side in ("bl", "blb"))
    lines = [f"* {title}", runner.header(corner, f"* {title}").split("\n", 1)[1].rstrip("\n"), parameters, "",
             f"* {column.name}, flattened", *column.lines, "", *sources(column, corner), ".control", *control,
             ".endc", ".end", ""]
    return "\n".join(lines)


def expected():
    names = ["normal_ohm", "normal_ohm_place", "test_ohm", "test_ohm_place", "test_ua", "normal_ua", "peak_ua"]
    for index in range(2):
        names += [f"bl_{index}_v", f"blb_{index}_v", f"dout_{index}_fall_v", f"dout_{index}_rise_v",
                  f"decision_{index}_ns"]
    return names


def run(column, corner, folder, title):
    """Run the trial deck at a corner in its own folder and return the echoed results."""
    return runner.run(deck(column, corner, title), folder, expected(), prefix=RESULT)


def figures(found, corner, sizes, factors):
    """The trial's estimate of each figure at a corner, from the echoed results."""
    vdd = corner.vdd
    results = {}

    # Sensing resistances; a crossing past the sweep's end counts as the end, with the place kept
    for mode in ("normal", "test"):
        results[f"read.rsense_{mode}_ohm"] = found[f"{mode}_ohm"]
        results[f"read.rsense_{mode}_place"] = found[f"{mode}_ohm_place"]
    results["read.rsense_ratio"] = results["read.rsense_test_ohm"] / results["read.rsense_normal_ohm"]

    # Link currents with the intact link at 50 ohm: steady in each mode, and the largest over the normal reads
    results["read.steady_link_current_ua"] = max(found["normal_ua"], found["test_ua"])
    results["read.normal_link_current_ua"] = found["normal_ua"]
    results["read.transient_peak_ua"] = found["peak_ua"]
    results["read.peak_link_current_ua"] = found["peak_ua"] * factors.kickback

    # Reads: DOUT at each sample, the developed differential and common mode at SAENb
    wanted = (1, 0)
    errors = 0
    developed, common, decided = [], [], []
    for index, value in enumerate(wanted):
        for moment in ("fall", "rise"):
            errors += int((found[f"dout_{index}_{moment}_v"] > vdd / 2) != bool(value))
        bl, blb = found[f"bl_{index}_v"], found[f"blb_{index}_v"]
        developed.append(bl - blb if value else blb - bl)
        common.append((bl + blb) / 2)
        decided.append(found[f"decision_{index}_ns"])
    results["pattern.bit_errors"] = errors
    results["read.developed_mv"] = 1000 * min(developed)
    results["read.common_mode_v"] = max(common)
    late = max(decided) if min(decided) >= 0 else math.inf
    results["read.decision_ns"] = late
    results["access.rd_to_dout_ns"] = bench.SAEN_FALL + late

    # Offset sigma over the developed differential
    sigma = offset_sigma(sizes, corner.process, factors)
    results["sense.offset_sigma_mv"] = sigma * 1000
    least = min(developed)
    results["sense.offset_per_dv"] = sigma / least if least > 0 else math.inf
    return results
