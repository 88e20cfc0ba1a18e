# Sizer search tests

import argparse
import shutil
from types import SimpleNamespace
from pathlib import Path

import pytest

from khufusesizer import sizes as sizes_file
from khufusesizer.errors import InputError
from khufusesizer.sizer import command, judge, search

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizer"

# Small counts: the base point, two searched points and two refinement steps
COUNTS = ["--search-trials", "3", "--refinement", "2", "--cores", "2"]


def arguments(*words):
    parser = argparse.ArgumentParser()
    command.add_arguments(parser)
    return parser.parse_args([str(word) for word in words])


def size(case, folder, *extra, out=None):
    """Run the sizer on a case into a folder; return its exit status, its printed lines and the sizes path."""
    out = out or folder / "out" / f"{case}.sizes.yaml"
    lines = []

    def echo(line):
        print(line)
        lines.append(line)

    status = command.run(arguments(CASES / f"{case}.yaml", "--base", CASES / f"{case}.sizes.yaml", "--out", out,
                                   "--work", folder / "work", *COUNTS, *extra), echo=echo)
    return status, lines, out


def test_same_specification_and_seed_give_the_same_file(tmp_path, installed_kit):
    first = size("sizer_band_unmet", tmp_path / "first")
    second = size("sizer_band_unmet", tmp_path / "second")
    assert first[0] == second[0] == 0
    text = first[2].read_text()
    assert text == second[2].read_text()
    assert "made_by: sizer" in text and "seed: 1" in text and "search_trials: 3" in text

    # The file is a sizes file of its specification, with the sizer's record
    sizes, specification = sizes_file.load_with_specification(first[2])
    assert specification.name == "sizer_band_unmet"
    assert sizes["sa_dff"]["MP2"] == sizes["sa_dff"]["MP3"]


def test_unmet_guard_band_writes_the_sizes_and_names_the_row(tmp_path, installed_kit):
    status, lines, out = size("sizer_band_unmet", tmp_path)
    assert status == 0 and out.is_file()
    unmet = [line for line in lines if line.startswith("size: guard band unmet:")]
    assert len(unmet) == 1 and unmet[0].startswith("size: guard band unmet: rsense_normal read.rsense_normal_ohm ")
    assert " at slow, aim 200, limit 2000" in unmet[0]
    assert "guard_band_met: false" in out.read_text()


def test_missed_limit_writes_nothing_and_names_row_figure_and_corner(tmp_path, installed_kit):
    out = tmp_path / "out" / "sizer_limit_unmet.sizes.yaml"
    out.parent.mkdir()
    out.write_text("an earlier run's file\n")
    status, lines, _ = size("sizer_limit_unmet", tmp_path, out=out)
    assert status == command.UNMET
    missed = [line for line in lines if line.startswith("size: no point meets every limit")]
    print(missed)
    assert missed and "misses rsense_normal: read.rsense_normal_ohm " in missed[0]
    assert " at slow against max 300" in missed[0]
    assert not out.exists()


def test_progress_names_trial_count_best_and_binding_row(tmp_path, installed_kit):
    _, lines, _ = size("sizer_band_unmet", tmp_path)
    trials = [line for line in lines if line.startswith("trial ")]
    assert [line.split(" (")[0] for line in trials] == [f"trial {number} of 5" for number in range(1, 6)]
    assert all("binding" in line for line in lines if line.startswith("  best so far: trial "))


@pytest.mark.parametrize("extra, words", [
    (["--search-trials", "0"], "--search-trials must be at least 1"),
    (["--refinement", "-1"], "--refinement must be 0 or more"),
    (["--cores", "0"], "--cores must be at least 1"),
])
def test_bad_counts_are_refused(tmp_path, installed_kit, extra, words):
    with pytest.raises(InputError, match=words):
        size("sizer_band_unmet", tmp_path, *extra)
    assert not (tmp_path / "out").exists()


def test_missing_base_is_refused(tmp_path, installed_kit):
    missing = tmp_path / "sizer_band_unmet.sizes.yaml"
    with pytest.raises(InputError) as caught:
        command.run(arguments(CASES / "sizer_band_unmet.yaml", "--base", missing, "--out", tmp_path / "out" /
                              "sizer_band_unmet.sizes.yaml", "--work", tmp_path / "work"), echo=print)
    print(caught.value)
    assert caught.value.path == missing and "cannot be read" in caught.value.reason
    assert not (tmp_path / "out").exists() and not (tmp_path / "work").exists()


def test_base_of_another_specification_is_refused(tmp_path, installed_kit):
    with pytest.raises(InputError, match="sizes .*sizer_limit_unmet.yaml, not "):
        command.run(arguments(CASES / "sizer_band_unmet.yaml", "--base", CASES / "sizer_limit_unmet.sizes.yaml",
                              "--work", tmp_path / "work", "--out", tmp_path / "sizer_band_unmet.sizes.yaml"),
                    echo=print)
    assert not (tmp_path / "work").exists()


def test_garbled_specification_is_refused(tmp_path, installed_kit):
    spec = tmp_path / "sizer_band_unmet.yaml"
    spec.write_text((CASES / "sizer_band_unmet.yaml").read_text().replace("rows: 2", "rows: two"))
    base = tmp_path / "sizer_band_unmet.sizes.yaml"
    shutil.copy(CASES / "sizer_band_unmet.sizes.yaml", base)
    status = command.main(arguments(spec, "--base", base, "--out", tmp_path / "out" / "sizer_band_unmet.sizes.yaml",
                                    "--work", tmp_path / "work"))
    assert status == 2
    assert not (tmp_path / "out").exists() and not (tmp_path / "work").exists()


def test_wrongly_named_output_is_refused(tmp_path, installed_kit):
    with pytest.raises(InputError, match="must be named sizer_band_unmet.sizes.yaml"):
        size("sizer_band_unmet", tmp_path, out=tmp_path / "other.sizes.yaml")


# Closest approach to a missed limit
def trial_result(number, value, side="max", limit=300.0):
    judgement = judge.Judgement("rsense_normal", "read.rsense_normal_ohm", side, limit, limit, "slow", value,
                                value <= limit if side == "max" else value >= limit, 1.0, 30.0)
    return search.Result(number, "search", {}, judgements=[judgement], area_um2=1.0, current_ua=1.0)


@pytest.mark.parametrize("values, side, trial", [((389.3, 623.9), "max", 1), ((623.9, 389.3), "max", 2),
                                                 ((1.5, 1.9), "min", 2), ((1.9, 1.5), "min", 1)],
                         ids=["max_first", "max_second", "min_second", "min_first"])
def test_closest_approach_in_both_orders(values, side, trial):
    limit = 300.0 if side == "max" else 2.0
    sizer = SimpleNamespace(results=[trial_result(number, value, side, limit)
                                     for number, value in enumerate(values, start=1)])
    number, _ = command.closest(sizer, "rsense_normal")
    assert number == trial
