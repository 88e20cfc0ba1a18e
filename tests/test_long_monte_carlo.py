# Long Monte Carlo report tests

import importlib.util
from pathlib import Path

import pytest

from khufusesizer.benches.runner import BenchError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "studies" / "long_monte_carlo" / "run.py"
specification = importlib.util.spec_from_file_location("long_monte_carlo", SCRIPT)
study = importlib.util.module_from_spec(specification)
specification.loader.exec_module(study)


def samples(folder, corner, rows):
    """Sample folders as signoff sim leaves them, one command.log each."""
    for index, (ratio, offset, developed) in enumerate(rows, start=1):
        log = folder / f"{corner}_sample_{index}" / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"offset_per_dv = {ratio}\noffset_mv = {offset}\nhysteresis_mv = 1\n"
                       f"developed_mv = {developed}\ncommon_mode_v = 0.2\n")


def test_sigma_against_hand_calculation():
    # Values 1, 2, 3 and 6 have a mean of 3 and squares about it of 4, 1, 0 and 9, so the sigma is sqrt(14 / 3)
    assert study.sigma([1.0, 2.0, 3.0, 6.0]) == pytest.approx((14 / 3) ** 0.5)


@pytest.mark.parametrize("developed", [(120.0, 110.0), (110.0, 120.0)])
def test_report_takes_the_least_differential(tmp_path, developed):
    samples(tmp_path, "slow", [(0.01, 1.2, developed[0]), (-0.03, -3.3, developed[1])])
    found = study.collect(tmp_path, ["slow"], 2)
    text = study.report(["slow"], 2, found, "signoff sim")
    row = next(line for line in text.splitlines() if line.startswith("| slow"))
    print(row)
    assert row == f"| slow | 2 | {study.sigma([0.01, -0.03]):.4f} | {6 * study.sigma([0.01, -0.03]):.3f} | " \
                  f"{study.sigma([1.2, -3.3]):.2f} | 110.0 |"


def test_missing_sample_fails(tmp_path):
    samples(tmp_path, "tt", [(0.01, 1.0, 200.0)])
    with pytest.raises(BenchError) as caught:
        study.collect(tmp_path, ["tt"], 2)
    print(caught.value)
    assert str(caught.value) == f"{tmp_path}: tt has no sample 2 of 2"


def test_garbled_sample_fails(tmp_path):
    samples(tmp_path, "tt", [(0.01, 1.0, 200.0), ("0.0x2", 1.0, 200.0)])
    with pytest.raises(BenchError) as caught:
        study.collect(tmp_path, ["tt"], 2)
    print(caught.value)
    assert "figure offset_per_dv reads '0.0x2', which is not a number" in str(caught.value)


def test_sample_without_log_fails(tmp_path):
    samples(tmp_path, "tt", [(0.01, 1.0, 200.0)])
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(BenchError) as caught:
        study.collect(tmp_path, ["tt"], 2)
    print(caught.value)
    assert str(caught.value) == f"{tmp_path / 'tt_sample_2' / 'command.log'}: is missing, so the sample gave no figures"
