# Sizer variables and trial tests

import math
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from khufusesizer import cells, gds
from khufusesizer import sizes as sizes_file
from khufusesizer.benches import column as bench
from khufusesizer.benches import read, runner, search, sense
from khufusesizer.benches.runner import BenchError
from khufusesizer.errors import InputError
from khufusesizer.netlist import column as column_text
from khufusesizer.sizer import area, trial, variables

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizing" / "efuse_otp_4x8.sizes.yaml"

# A point away from the budget sizes, at which the factors were not measured
COMPARED = ROOT / "tests" / "cases" / "sizer" / "compared" / "efuse_otp_4x8.sizes.yaml"

# A point whose test load kicks the intact link hardest when the test read ends
WIDE_TEST_LOAD = ROOT / "tests" / "cases" / "sizer" / "wide_test_load" / "efuse_otp_4x8.sizes.yaml"
SEEDS = range(1, 13)

# Keep the module on one worker, so that the comparison runs once
pytestmark = pytest.mark.xdist_group(__name__)


@pytest.fixture(scope="module")
def loaded(installed_kit):
    sizes, specification = sizes_file.load_with_specification(SIZES)
    return installed_kit, sizes, specification


@pytest.fixture(scope="module")
def snap(loaded):
    kit, sizes, specification = loaded
    return variables.Snap(kit, sizes, specification, SIZES)


def corner(specification, name):
    return specification.corner(name, "the test")


def column_of(sizes, folder, rows=4):
    """The schematic column of loaded sizes, written as signoff hands a netlist to a bench."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(column_text(sizes, rows, str(path)))
    return path


# Snapping
@pytest.mark.parametrize("name, value, width, fingers", [
    ("read_nmos_w_um", 3.795, 3.795, 1), ("read_nmos_w_um", 3.8, 3.8, 2), ("read_nmos_w_um", 8.0, 7.995, 3),
    ("read_nmos_w_um", 8.004, 7.995, 3), ("read_nmos_w_um", 0.59, 0.6, 1), ("sense_w_um", 16.003, 16.0, 2), ("sense_w_um", 10.0, 10.0, 1), ("sense_w_um", 10.013, 10.01, 2),
    ("sense_w_um", 0.6123, 0.61, 1), ("sense_tail_w_um", 1.234, 1.23, 1), ("latch_nmos_w_um", 0.6049, 0.6, 1),
    ("normal_load_w_um", 1.7024, 1.7, 1), ("test_load_w_um", 8.1, 8.0, 1),
])
def test_snap_puts_each_width_on_its_cells_grid(loaded, snap, name, value, width, fingers):
    kit, sizes, specification = loaded
    variable = next(variable for variable in variables.READ if variable.name == name)
    snapped, _ = variables.apply(snap, sizes, variables.READ, {**variables.base_point(sizes, variables.READ),
                                                              name: value})
    size = snapped[variable.cell][variable.devices[0]]
    print(f"{name} {value} um: {size['w_um']} um in {size['fingers']} fingers")
    assert (size["w_um"], size["fingers"]) == (pytest.approx(width), fingers)
    assert kit.on_grid(size["w_um"] / size["fingers"])


@pytest.mark.parametrize("name, value, length", [("normal_load_l_um", 0.1337, 0.135), ("test_load_l_um", 8.2, 8.0),
                                                 ("sense_l_um", 0.12, 0.13)])
def test_snap_puts_each_length_on_the_grid_inside_its_bound(loaded, snap, name, value, length):
    _, sizes, _ = loaded
    _, snapped = variables.apply(snap, sizes, variables.READ, {**variables.base_point(sizes, variables.READ),
                                                               name: value})
    assert snapped[name] == pytest.approx(length)


@pytest.mark.parametrize("point", ["minimum", "maximum", "mixed_wide_read", "mixed_wide_sense"])
def test_read_bounds_are_points_that_the_sizer_writes(loaded, point):
    """Each corner of the read bounds, which make bounds draws and checks, holds its read devices as the sizer
    snaps them, so that the sizer's points at the bounds are the ones that are drawn."""
    kit, _, specification = loaded
    path = ROOT / "tests" / "cases" / "read_bounds" / point / "efuse_otp_4x8.sizes.yaml"
    sizes = sizes_file.load(path)
    ends = {}
    for name, value in variables.base_point(sizes, variables.READ).items():
        low, high = specification.bounds[name]
        ends[name] = low if abs(value - low) < abs(value - high) else high
        assert min(abs(value - low), abs(value - high)) < 0.01, f"{point}: {name} {value:g} is no end of its bound"
    snapped, _ = variables.apply(variables.Snap(kit, sizes, specification, path), sizes, variables.READ, ends)
    assert snapped == sizes


def test_each_pair_is_set_alike(loaded, snap):
    _, sizes, _ = loaded
    point = {variable.name: 1.13 for variable in variables.READ}
    snapped, _ = variables.apply(snap, sizes, variables.READ, point)
    for name, module in cells.CELLS.items():
        cells.common.check(module, snapped[name], "test")
    assert snapped["sa_dff"]["MP4"] == snapped["sa_dff"]["MP5"]
    assert sizes["sa_dff"]["MN1"]["w_um"] == 0.5, "the base sizes were changed"


def test_widest_read_finger_is_where_the_drawing_refuses(loaded, snap):
    kit, sizes, _ = loaded
    area.load_library(kit)
    widest = snap.widest_read
    print(f"widest read finger {widest:g} um")
    for width, drawn in ((widest, True), (widest + kit.grid, False)):
        changed = {**sizes, "efuse_bitcell": {**sizes["efuse_bitcell"]}}
        for device in ("MN2", "MN4"):
            changed["efuse_bitcell"][device] = {**sizes["efuse_bitcell"][device], "w_um": width, "fingers": 1}
        if drawn:
            gds.draw(kit, "efuse_bitcell", changed, "test")
        else:
            with pytest.raises(InputError, match="um a finger fits"):
                gds.draw(kit, "efuse_bitcell", changed, "test")


# Estimates by hand
def test_offset_estimate_by_hand(loaded):
    """The kit draws delvto of sg13_lv_pmos with 2.2 mV um over sqrt(W L), so a 2/0.5 um pair has sqrt(2) times
    2.2 mV, and four times its area half that."""
    _, sizes, _ = loaded
    factors = trial.starting_factors()
    pair = math.sqrt(2) * 2.2e-3
    rest = math.sqrt(trial.MEASURED_OFFSET_MV ** 2 - (pair * 1000) ** 2)
    print(f"rest of sa_dff {factors.latch_mv:.3f} mV, by hand {rest:.3f} mV")
    assert factors.latch_mv == pytest.approx(rest, rel=1e-3)
    assert sizes["sa_dff"]["MP2"]["w_um"] == 2.0 and sizes["sa_dff"]["MP2"]["l_um"] == 0.5
    assert trial.offset_sigma(sizes, "tt", factors) == pytest.approx(trial.MEASURED_OFFSET_MV / 1000, rel=1e-3)

    # Four times the pair's area, and latch pairs that the estimate leaves to the measured rest
    wide = {**sizes, "sa_dff": {**sizes["sa_dff"]}}
    for device in ("MP2", "MP3"):
        wide["sa_dff"][device] = {**sizes["sa_dff"][device], "w_um": 8.0}
    for device in ("MP4", "MP5", "MN1", "MN2"):
        wide["sa_dff"][device] = {**sizes["sa_dff"][device], "w_um": 3.0}
    by_hand = math.hypot(pair / 2, rest / 1000)
    print(f"wide pair: estimate {trial.offset_sigma(wide, 'tt', factors) * 1e3:.3f} mV, by hand {by_hand * 1e3:.3f} mV")
    assert trial.offset_sigma(wide, "tt", factors) == pytest.approx(by_hand, rel=1e-3)


def found(normal_ua=90.0, test_ua=30.0, decisions=(0.8, 1.1), developed=((0.30, 0.12), (0.12, 0.31)),
          dout=((1.2, 1.2), (0.0, 0.0)), peak_ua=120.0):
    values = {"normal_ohm": 1100.0, "normal_ohm_place": 0, "test_ohm": 7700.0, "test_ohm_place": 0,
              "normal_ua": normal_ua, "test_ua": test_ua, "peak_ua": peak_ua}
    for index in range(2):
        values[f"bl_{index}_v"], values[f"blb_{index}_v"] = developed[index]
        values[f"dout_{index}_fall_v"], values[f"dout_{index}_rise_v"] = dout[index]
        values[f"decision_{index}_ns"] = decisions[index]
    return values


@pytest.mark.parametrize("currents", [(90.0, 30.0), (30.0, 90.0)], ids=["normal_larger", "test_larger"])
def test_steady_current_takes_the_larger_mode(loaded, currents):
    _, sizes, specification = loaded
    results = trial.figures(found(*currents), corner(specification, "tt"), sizes, trial.starting_factors())
    assert results["read.steady_link_current_ua"] == 90.0
    assert results["read.peak_link_current_ua"] == pytest.approx(120.0 * trial.KICKBACK)
    assert results["read.rsense_ratio"] == pytest.approx(7.0)


@pytest.mark.parametrize("volts", [(0.1, 1.0, 0.5, 0.2), (1.0, 0.1, 0.2, 0.5), (0.2, 0.5, 0.1, 1.0)],
                         ids=["second_largest", "first_largest", "last_largest"])
def test_peak_takes_the_largest_link_current(tmp_path, installed_kit, volts):
    """Four links held at fixed voltages, so that each link's current is its voltage over the value that the
    peak transient gives it; the largest must be echoed wherever it lies."""
    rows = 4
    lines, links = [], {}
    for row in range(rows):
        for side in ("bl", "blb"):
            name = f"r{side}{row}"
            lines += [f"R{name} n_{name} 0 {{{name}}}", f"V{bench.PROBE}{name} s_{name} n_{name} 0"]
            links[name] = (f"s_{name}", f"n_{name}")
    order = [("bl", rows - 1), ("blb", rows - 1), ("bl", 0), ("blb", 0)]
    for (side, row), volt in zip(order, volts):
        lines.append(f"Vs_r{side}{row} s_r{side}{row} 0 {volt:g}")
    for row in range(1, rows - 1):
        lines += [f"Vs_rbl{row} s_rbl{row} 0 0", f"Vs_rblb{row} s_rblb{row} 0 0"]
    column = bench.Column("efuse_column_4", rows, lines, links, True)
    resistors = {(row, side): trial.element(column, column.parameter(row, side))
                 for row in range(rows) for side in ("bl", "blb")}
    values = {("bl", rows - 1): bench.SENSED_BLOWN_OHM, ("blb", rows - 1): bench.LOW_INTACT_OHM,
              ("bl", 0): bench.LOW_INTACT_OHM, ("blb", 0): bench.SENSED_BLOWN_OHM}
    expected = max(volt / values[key] for key, volt in zip(order, volts)) * 1e6
    params = ".param " + " ".join(f"{column.parameter(row, side)}=200" for row in range(rows)
                                  for side in ("bl", "blb"))
    text = "\n".join(["* peak of four links", params, *lines, ".control", *trial.peak(column, resistors), ".endc",
                      ".end", ""])
    result = runner.run(text, tmp_path / "peak", ["peak_ua"], prefix=trial.RESULT)
    print(f"link voltages {volts}: peak {result['peak_ua']:.2f} uA, by hand {expected:.2f} uA")
    assert result["peak_ua"] == pytest.approx(expected)


@pytest.mark.parametrize("decisions", [(0.8, 1.1), (1.1, 0.8)], ids=["second_later", "first_later"])
def test_access_takes_the_later_decision(loaded, decisions):
    _, sizes, specification = loaded
    results = trial.figures(found(decisions=decisions), corner(specification, "tt"), sizes,
                            trial.starting_factors())
    assert results["access.rd_to_dout_ns"] == pytest.approx(bench.SAEN_FALL + 1.1)


@pytest.mark.parametrize("developed, least, common", [
    (((0.30, 0.12), (0.12, 0.31)), 180.0, 0.215), (((0.31, 0.12), (0.12, 0.30)), 180.0, 0.215),
], ids=["second_larger", "first_larger"])
def test_margin_takes_the_least_differential(loaded, developed, least, common):
    _, sizes, specification = loaded
    factors = trial.starting_factors()
    results = trial.figures(found(developed=developed), corner(specification, "tt"), sizes, factors)
    assert results["read.developed_mv"] == pytest.approx(least)
    assert results["read.common_mode_v"] == pytest.approx(common)
    assert results["sense.offset_per_dv"] == pytest.approx(trial.offset_sigma(sizes, "tt", factors) / 0.18)


@pytest.mark.parametrize("dout, decisions, errors", [(((1.2, 1.2), (0.0, 0.0)), (0.8, 1.1), 0),
                                                      (((0.0, 0.0), (0.0, 0.0)), (-1, -1), 2),
                                                      (((1.2, 1.2), (1.2, 1.2)), (0.8, -1), 2)],
                         ids=["both_decided", "stuck_low", "stuck_high"])
def test_read_that_does_not_change_dout_fails(loaded, dout, decisions, errors):
    _, sizes, specification = loaded
    results = trial.figures(found(dout=dout, decisions=decisions), corner(specification, "tt"), sizes,
                            trial.starting_factors())
    assert results["pattern.bit_errors"] == errors
    assert (results["access.rd_to_dout_ns"] == math.inf) is (errors > 0)


def test_missing_result_fails(loaded, tmp_path):
    _, sizes, specification = loaded
    values = found()
    del values["test_ua"]
    with pytest.raises(KeyError):
        trial.figures(values, corner(specification, "tt"), sizes, trial.starting_factors())


def test_column_without_links_is_refused(tmp_path, installed_kit):
    column = bench.Column("efuse_column_4", 4, ["XM1 a b c d sg13_lv_nmos w=1u l=0.13u"], {}, True)
    with pytest.raises(BenchError, match="holds no resistor set by rbl0"):
        trial.deck(column, None, "test")


# Trials
def test_trial_fails_a_read_that_does_not_decide(loaded, snap, tmp_path):
    """A quarter-width read NMOS leaves both bit lines high at slow, where the input pair cannot decide."""
    _, sizes, specification = loaded
    quarter = {**sizes, "efuse_bitcell": {**sizes["efuse_bitcell"]}}
    for device in ("MN2", "MN4"):
        quarter["efuse_bitcell"][device] = {**sizes["efuse_bitcell"][device], "w_um": 0.25}
    slow = corner(specification, "slow")
    column = bench.load(column_of(quarter, tmp_path))
    results = trial.figures(trial.run(column, slow, tmp_path / "slow", "quarter-width read NMOS"), slow, quarter,
                            trial.starting_factors())
    print({name: round(value, 4) for name, value in results.items()})
    assert results["pattern.bit_errors"] > 0
    assert results["access.rd_to_dout_ns"] == math.inf


@pytest.fixture(scope="module")
def compared(loaded, tmp_path_factory):
    """Trial figures and the transient benches' figures at the compared points, two runs at a time."""
    _, _, specification = loaded
    folder = tmp_path_factory.mktemp("compared")
    factors = trial.starting_factors()
    slow, fast, typical = (corner(specification, name) for name in ("slow", "fast", "tt"))
    points = {}
    for name, path in (("compared", COMPARED), ("wide_test_load", WIDE_TEST_LOAD)):
        sizes = sizes_file.load(path)
        points[name] = (sizes, column_of(sizes, folder / name))

    def trial_at(name, at):
        sizes, netlist = points[name]
        found = trial.run(bench.load(netlist), at, folder / name / f"trial_{at.name}", f"{name} point")
        return trial.figures(found, at, sizes, factors)

    def bench_at(name, at, figure):
        """The read bench's searches for the sensing resistances, or its peak runs for the link current."""
        column = bench.load(points[name][1])
        if figure == "peak_link_current_ua":
            runs = [run for run, _, _ in read.fixed_runs(column) if run.startswith("peak_")]
            control = read.fixed_control(column, 0, runs)
            labels = [f"{run}.{link}_ua" for run in runs for link in column.links]
        else:
            control = read.search_control(column, 0)
            labels = [f"rsense_{mode}_{side}_ohm{place}" for mode in read.MODES for side in read.SIDES
                      for place in ("", "_place")]
        text = bench.deck(f"read bench's {figure} runs on the {name} column", runner.header(at, f"* {at.name}"),
                          column, {}, [*search.declare(), *control])
        found = runner.run(text, folder / name / f"read_{figure}_{at.name}", labels, prefix=search.RESULT)
        if figure == "peak_link_current_ua":
            return {figure: max(found[label] for label in labels)}
        return {f"rsense_{mode}_ohm": search.larger({side: search.answer(found, f"rsense_{mode}_{side}_ohm",
                                                                         *read.RANGE_OHM) for side in read.SIDES})[1]
                for mode in read.MODES}

    def sample(seed):
        netlist = points["compared"][1]
        header = runner.header(typical, "* tt", mismatch=True, seed=seed)
        return sense.measure(netlist, header, folder / f"seed{seed}", typical.vdd, seed)["offset_mv"]

    runs = [("compared", slow), ("compared", fast), ("compared", typical), ("wide_test_load", fast)]
    compared_runs = [("compared", slow, "rsense"), ("compared", fast, "peak_link_current_ua"),
                     ("wide_test_load", fast, "peak_link_current_ua")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        trials = {(name, at.name): pool.submit(trial_at, name, at) for name, at in runs}
        benches = {(name, at.name): pool.submit(bench_at, name, at, figure) for name, at, figure in compared_runs}
        offsets = [pool.submit(sample, seed) for seed in SEEDS]
        return ({key: job.result() for key, job in trials.items()},
                {key: job.result() for key, job in benches.items()},
                [job.result() for job in offsets])


@pytest.mark.parametrize("point, figure, at, tolerance", [("compared", "rsense_normal_ohm", "slow", 0.02),
                                                          ("compared", "rsense_test_ohm", "slow", 0.02),
                                                          ("compared", "peak_link_current_ua", "fast", 0.05),
                                                          ("wide_test_load", "peak_link_current_ua", "fast", 0.05)])
def test_trial_against_read_bench(compared, point, figure, at, tolerance):
    trials, benches, _ = compared
    estimate, measured = trials[(point, at)][f"read.{figure}"], benches[(point, at)][figure]
    print(f"{point}: {figure} at {at}: trial {estimate:.4g}, read bench {measured:.4g}, "
          f"{100 * (estimate / measured - 1):+.2f}% (tolerance {100 * tolerance:g}%)")
    assert estimate == pytest.approx(measured, rel=tolerance)


def test_offset_estimate_against_sense_bench(compared):
    trials, _, offsets = compared
    sigma = statistics.stdev(offsets)
    estimate = trials[("compared", "tt")]["sense.offset_sigma_mv"]
    ratio = sigma / estimate
    print(f"offsets over {len(offsets)} seeds at tt: " + ", ".join(f"{value:.3f}" for value in offsets))
    print(f"sigma {sigma:.3f} mV, estimate {estimate:.3f} mV, ratio {ratio:.2f} (bounds 1/1.5 to 1.5)")
    assert 1 / 1.5 <= ratio <= 1.5
