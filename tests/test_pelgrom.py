# Pelgrom estimate tests

import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from khufusesizer import spec
from khufusesizer.benches import pelgrom, runner, sense
from khufusesizer.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pelgrom"
SPEC = ROOT / "spec" / "efuse_otp_4x8.yaml"
CELLS = ("efuse_bitcell", "bl_column", "sa_dff", "efuse_column_4")

# Input pair of sa_dff
PAIR = ("sg13_lv_pmos", 2.0, 0.5)
PAIR_INSTANCES = ("XMP2", "XMP3")
SEEDS = range(1, 13)

# The latch adds its own offset to the pair's, so the whole cell's sigma is expected somewhat above the
# estimate. With the pair alone drawing mismatch, the sigma of 12 samples falls within 0.6 and 1.4 times
# the estimate at 95 % confidence. Both bounds catch an estimate or a bench that is off by a factor of 2.
RATIO = (0.7, 1.9)
PAIR_RATIO = (0.6, 1.5)


# Parser
def test_reads_made_up_model():
    mismatch = pelgrom.read_file("demo_pmos", CASES / "with_parameter.lib")
    print(f"made-up model: {mismatch}")
    assert mismatch.threshold == pytest.approx(5e-3)
    assert mismatch.current == pytest.approx(4e-3)
    assert mismatch.device(1.0, 1.0) == pytest.approx(5e-3)
    assert mismatch.pair(2.0, 0.5) == pytest.approx(math.sqrt(2) * 5e-3)
    assert mismatch.pair(4.0, 1.0, multiplier=2) == pytest.approx(math.sqrt(2) * 5e-3 / math.sqrt(8))
    with_current = math.hypot(math.sqrt(2) * 5e-3, math.sqrt(2) * 4e-3 * 0.2 / 2)
    assert mismatch.pair(1.0, 1.0, overdrive=0.2) == pytest.approx(with_current)


@pytest.mark.parametrize("name, model, words", [
    ("without_parameter", "demo_pmos", "sets no demo_pmos_delvto_mm, which subcircuit demo_pmos draws its "
                                       "mismatch from"),
    ("garbled_value", "demo_pmos", "line 3: demo_pmos_delvto_mm = '5x1m' is not a number"),
    ("garbled_draw", "demo_pmos", "subcircuit demo_pmos sets delvto='agauss(0, demo_pmos_delvto_mm*sqrt(m*l*w*1e12), "
                                  "(mm_ok != 1 ? 0 : 1))', expected agauss(0, NAME/sqrt(m*l*w*SCALE), SIGMA)"),
    ("with_parameter", "demo_nmos", "defines no subcircuit demo_nmos"),
])
def test_bad_model_fails(name, model, words):
    path = CASES / f"{name}.lib"
    with pytest.raises(InputError) as caught:
        pelgrom.read_file(model, path)
    print(f"{name}: {caught.value}")
    assert str(caught.value) == f"{path}: {words}"


def test_reads_kit_pmos(installed_kit):
    mismatch = pelgrom.kit_mismatch("sg13_lv_pmos")
    print(f"kit: {mismatch}")
    assert mismatch.source.parent == installed_kit.models
    assert 0 < mismatch.threshold < 0.1
    assert mismatch.current is not None
    assert mismatch.scale == pytest.approx(1e12)


# Estimate against the sense bench
def netlist(folder, pair_only=False):
    """All cells of the column in one file; with pair_only, every device but sa_dff's input pair is matched."""
    lines, pair = [], []
    for cell in CELLS:
        for line in (ROOT / "netlists" / f"{cell}.spice").read_text().splitlines():
            device = re.match(r"^(X\S+)\s.*\bsg13_\w+", line)
            if device and cell == "sa_dff" and device.group(1) in PAIR_INSTANCES:
                pair.append(line)
            elif pair_only and device:
                line += " mm_ok=0"
            lines.append(line)

    # Check that the pair is the one estimated
    model, width, length = PAIR
    assert len(pair) == len(PAIR_INSTANCES), f"sa_dff holds {len(pair)} of {', '.join(PAIR_INSTANCES)}"
    for line in pair:
        assert f" {model} w={width:g}u l={length:g}u " in f"{line} ", f"sa_dff pair line '{line}' is not {PAIR}"
    path = folder / "cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def sampled_sigma(folder, pair_only=False):
    """Sample sigma in V of the sense bench's offset over the fixed seeds at tt, two samples at a time."""
    cells = netlist(folder, pair_only)
    corner = next(corner for corner in spec.load(SPEC).corners if corner.name == "tt")

    def sample(seed):
        header = runner.header(corner, "* tt", mismatch=True, seed=seed)
        return sense.measure(cells, header, folder / f"seed{seed}", corner.vdd, seed)["offset_mv"]

    with ThreadPoolExecutor(max_workers=2) as pool:
        offsets = list(pool.map(sample, SEEDS))
    for seed, offset in zip(SEEDS, offsets):
        print(f"seed {seed}: offset {offset:.3f} mV")
    assert len(set(offsets)) == len(offsets), "two seeds gave the same offset"
    print(f"offset mean {statistics.mean(offsets):.3f} mV over {len(offsets)} samples")
    return statistics.stdev(offsets) / 1000


def compare(measured, estimate, bounds, what):
    ratio = measured / estimate
    print(f"{what}: sigma {measured * 1000:.3f} mV, estimate {estimate * 1000:.3f} mV, ratio {ratio:.2f} "
          f"(bounds {bounds[0]:g} to {bounds[1]:g})")
    assert bounds[0] <= ratio <= bounds[1], \
        f"{what} sigma is {ratio:.2f} times the Pelgrom estimate, outside {bounds[0]:g} to {bounds[1]:g}"


@pytest.mark.parametrize("pair_only, bounds, what", [(False, RATIO, "sense flip-flop"),
                                                     (True, PAIR_RATIO, "input pair alone")],
                         ids=["sense_offset_whole_cell", "sense_offset_input_pair"])
def test_sense_offset_against_estimate(installed_kit, tmp_path, pair_only, bounds, what):
    estimate = pelgrom.pair_offset_sigma(*PAIR)
    print(f"Pelgrom estimate for {PAIR[0]} {PAIR[1]:g}/{PAIR[2]:g} um pair: {estimate * 1000:.3f} mV")
    compare(sampled_sigma(tmp_path, pair_only=pair_only), estimate, bounds, what)
