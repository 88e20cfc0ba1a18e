# Long Monte Carlo report tests

import importlib.util
import struct
from pathlib import Path

import pytest

from khufusesizer.benches.runner import BenchError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "studies" / "long_monte_carlo" / "run.py"
specification = importlib.util.spec_from_file_location("long_monte_carlo", SCRIPT)
study = importlib.util.module_from_spec(specification)
specification.loader.exec_module(study)

CORNERS = ["tt", "slow", "fast"]


def samples(folder, corner, rows):
    """Sample folders as signoff sim leaves them, one command.log each."""
    for index, (ratio, offset, developed) in enumerate(rows, start=1):
        log = folder / f"{corner}_sample_{index}" / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"offset_per_dv = {ratio}\noffset_mv = {offset}\nhysteresis_mv = 1\n"
                       f"developed_mv = {developed}\ncommon_mode_v = 0.2\n")


def made_up(corner, count):
    """Rows of made-up samples around an offset of 1 mV on a differential of 100 to 140 mV."""
    rows = []
    for index in range(count):
        offset = 1.0 + ((index * 7) % 11 - 5) * 0.8
        developed = 100.0 + 40.0 * index / count + 10 * CORNERS.index(corner)
        rows.append((offset / developed, offset, developed))
    return rows


def test_sigma_against_hand_calculation():
    # Values 1, 2, 3 and 6 have a mean of 3 and squares about it of 4, 1, 0 and 9, so the sigma is sqrt(14 / 3)
    assert study.sigma([1.0, 2.0, 3.0, 6.0]) == pytest.approx((14 / 3) ** 0.5)


@pytest.mark.parametrize("developed", [(120.0, 110.0), (110.0, 120.0)])
def test_report_takes_the_least_differential(tmp_path, developed):
    samples(tmp_path, "slow", [(0.01, 1.2, developed[0]), (-0.03, -3.3, developed[1])])
    found = {"slow": study.collect(tmp_path, "slow", 2)}
    text = study.report(["slow"], 2, found, {"slow": 90.0}, "abc1234", "python3 run.py", 2, "sizing/x.sizes.yaml",
                        "x.png", 0.1666)
    row = next(line for line in text.splitlines() if line.startswith("| slow"))
    print(row)
    assert row == f"| slow | 2 | {study.sigma([0.01, -0.03]):.4f} | {6 * study.sigma([0.01, -0.03]):.3f} | " \
                  f"-0.0100 | {study.sigma([1.2, -3.3]):.2f} | -1.05 | 110.0 | 1.5 |"


def test_report_names_the_run(tmp_path):
    found = {}
    for corner in CORNERS:
        samples(tmp_path, corner, made_up(corner, 5))
        found[corner] = study.collect(tmp_path, corner, 5)
    text = study.report(CORNERS, 5, found, dict.fromkeys(CORNERS, 60.0), "abc1234 with uncommitted changes",
                        "python3 studies/long_monte_carlo/run.py --cores 4", 4, "sizing/efuse_otp_4x8.sizes.yaml",
                        "sense_monte_carlo_offsets.png", 0.1666)
    print(text)
    assert "on commit abc1234 with uncommitted changes" in text
    assert "`python3 studies/long_monte_carlo/run.py --cores 4`" in text
    assert "sizing/efuse_otp_4x8.sizes.yaml" in text
    assert "![Offsets of the run](sense_monte_carlo_offsets.png)" in text
    assert "--samples 5 -j 4`" in text
    assert "this run meets it at every corner." in text
    assert [line.split(" | ")[0] for line in text.splitlines() if line.startswith("| ") and "|---" not in line] \
        == ["| Corner", "| tt", "| slow", "| fast"]


def test_report_names_a_missed_corner(tmp_path):
    samples(tmp_path, "slow", [(0.3, 30.0, 100.0), (-0.3, -30.0, 100.0)])
    found = {"slow": study.collect(tmp_path, "slow", 2)}
    text = study.report(["slow"], 2, found, {"slow": 1.0}, "abc1234", "run", 2, "sizes", "x.png", 0.1666)
    print(text)
    assert "this run misses it at slow." in text


def test_histogram_and_report_are_written(tmp_path):
    runs = tmp_path / "runs"
    found = {}
    for corner in CORNERS:
        samples(runs, corner, made_up(corner, 40))
        found[corner] = study.collect(runs, corner, 40)
        print(f"collected {len(found[corner])} samples of {corner}")
    image = study.histogram(CORNERS, found, "made-up samples")
    text = study.report(CORNERS, 40, found, dict.fromkeys(CORNERS, 1.0), "abc1234", "run", 2, "sizes",
                        "offsets.png", 0.1666)
    study.write_texts({tmp_path / "doc" / "offsets.png": image, tmp_path / "doc" / "report.md": text})
    written = (tmp_path / "doc" / "offsets.png").read_bytes()
    width, height = struct.unpack(">II", written[16:24])
    print(f"PNG of {len(written)} bytes, {width} x {height}")
    assert written.startswith(b"\x89PNG\r\n\x1a\n") and written[12:16] == b"IHDR"
    assert width > height > 100
    assert (tmp_path / "doc" / "report.md").read_text() == text
    assert sorted(path.name for path in (tmp_path / "doc").iterdir()) == ["offsets.png", "report.md"]


def test_failed_write_leaves_nothing(tmp_path):
    (tmp_path / "doc").write_text("a file where the folder should be")
    with pytest.raises(Exception) as caught:
        study.write_texts({tmp_path / "out" / "offsets.png": b"\x89PNG", tmp_path / "doc" / "report.md": "text"})
    print(caught.value)
    assert "is a file" in str(caught.value)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["doc", "out"]
    assert list((tmp_path / "out").iterdir()) == []


def test_missing_sample_fails(tmp_path):
    samples(tmp_path, "tt", [(0.01, 1.0, 200.0)])
    with pytest.raises(BenchError) as caught:
        study.collect(tmp_path, "tt", 2)
    print(caught.value)
    assert str(caught.value) == f"{tmp_path}: tt has no sample 2 of 2"


def test_missing_folder_fails(tmp_path):
    with pytest.raises(BenchError) as caught:
        study.collect(tmp_path / "spec" / "sense", "tt", 2)
    print(caught.value)
    assert str(caught.value) == f"{tmp_path / 'spec' / 'sense'}: is no folder, so tt has no samples"


def test_garbled_sample_fails(tmp_path):
    samples(tmp_path, "tt", [(0.01, 1.0, 200.0), ("0.0x2", 1.0, 200.0)])
    with pytest.raises(BenchError) as caught:
        study.collect(tmp_path, "tt", 2)
    print(caught.value)
    assert str(caught.value) == (f"{tmp_path / 'tt_sample_2' / 'command.log'}: line 1: figure offset_per_dv "
                                 "reads '0.0x2', which is not a number")


def test_sample_without_figure_fails(tmp_path):
    samples(tmp_path, "tt", [(0.01, 1.0, 200.0), (0.02, 2.0, 200.0)])
    log = tmp_path / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace("developed_mv", "developed"))
    with pytest.raises(BenchError) as caught:
        study.collect(tmp_path, "tt", 2)
    print(caught.value)
    assert str(caught.value) == f"{log}: figure developed_mv is missing"


def test_sample_without_log_fails(tmp_path):
    samples(tmp_path, "tt", [(0.01, 1.0, 200.0)])
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(BenchError) as caught:
        study.collect(tmp_path, "tt", 2)
    print(caught.value)
    assert str(caught.value) == f"{tmp_path / 'tt_sample_2' / 'command.log'}: is missing, so the sample gave no figures"


def test_collector_reads_where_signoff_sim_writes():
    # signoff sim names its folder build/signoff/NAME.sim.BENCH, apart from the sign-off run's build/signoff/NAME
    assert study.RUNS == Path("build/signoff/efuse_otp.sim.sense/spec/sense")
    assert study.RUNS.parts[2] != "efuse_otp"
