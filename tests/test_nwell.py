# N-well check tests

import contextlib
import io
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from khufusesizer import nwell

ROOT = Path(__file__).resolve().parents[1]
DRAW = ROOT / "tests" / "cases" / "nwell" / "draw_cases.py"

# Passing cases: (layout, links)
PASSES = [
    ("clean", 1),
    ("flush", 1),
    ("ptap_gap", 1),
    ("two_links", 2),
]

# Failing cases: (layout, failed links, links, words of the report)
FAILS = [
    ("outside", 1, 1, "leaves NWell at (0, 0; 0.005, 5) um"),
    ("no_well", 1, 1, "link (0, 0; 0.5, 5) um: FAIL, not on NWell"),
    ("ptap_abut", 1, 1, "touches Activ at (1.5, 0; 2.28, 0.78) um"),
    ("ptap_corner", 1, 1, "touches Activ at (1.5, 6.5; 2.28, 7.28) um"),
    ("ntap", 1, 1, "touches Activ at (1.74, 2; 2.52, 2.78) um"),
    ("merged", 1, 1, "touches GatPoly at (1.68, 1.895; 1.81, 2.405) um"),
    ("stray_cont", 1, 1, "touches Cont at (0.9, 2.5; 1.06, 2.66) um"),
    ("stray_poly", 1, 1, "touches GatPoly at (0.9, 1; 1.03, 3) um"),
    ("shared", 2, 2, "holds 2 rsil bodies"),
    ("two_links_first_bad", 1, 2, "touches Activ at (-1.78, 0; -1, 0.78) um"),
    ("two_links_second_bad", 1, 2, "touches Activ at (10, 0; 10.78, 0.78) um"),
]


@pytest.fixture(scope="session")
def cases(tmp_path_factory, installed_kit):
    folder = tmp_path_factory.mktemp("nwell")
    environment = dict(os.environ, KLAYOUT_PATH=str(installed_kit.klayout_path), PDK="ihp-sg13g2")
    result = subprocess.run(["klayout", "-zz", "-rd", f"folder={folder}", "-r", str(DRAW)],
                            capture_output=True, text=True, env=environment, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    names = [name for name, *_ in PASSES + FAILS] + ["no_link", "two_tops"]
    missing = [name for name in names if not (folder / f"{name}.gds").is_file()]
    assert not missing, f"draw_cases.py did not draw {missing}: {result.stdout}{result.stderr}"
    print(f"drew {len(names)} layouts in {folder}")
    return folder


def run(*arguments):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = nwell.main([str(argument) for argument in arguments])
    return code, out.getvalue(), err.getvalue()


@pytest.mark.parametrize("name,links", PASSES)
def test_passes(cases, name, links):
    code, out, err = run(cases / f"{name}.gds")
    print(f"{name}: {out.strip().splitlines()[-1]}")
    assert code == 0, out + err
    assert out.strip().splitlines()[-1] == f"nwell: PASS ({links} link{'s' if links > 1 else ''})"
    assert out.count(": pass") == links


@pytest.mark.parametrize("name,failed,links,words", FAILS)
def test_fails(cases, name, failed, links, words):
    code, out, err = run(cases / f"{name}.gds")
    print(f"{name}: {out.strip().splitlines()[-1]}")
    assert code == 1, out + err
    assert out.strip().splitlines()[-1] == f"nwell: FAIL ({failed} of {links} links)"
    assert words in out
    assert "PASS" not in out


def test_one_bad_island_of_two(cases):
    for name, bad, good in (("two_links_first_bad", 0, 1), ("two_links_second_bad", 1, 0)):
        lines = run(cases / f"{name}.gds")[1].splitlines()
        print(f"{name}: island {bad + 1} fails, island {good + 1} passes")
        assert ": FAIL, " in lines[bad]
        assert lines[good].endswith(": pass")


def test_chosen_cell(cases):
    code, out, err = run(cases / "two_tops.gds", "--cell", "clean")
    print(f"two_tops --cell clean: {out.strip().splitlines()[-1]}")
    assert code == 0, out + err
    assert out.strip().endswith("nwell: PASS (1 link)")


# Inputs that must be refused: (name, arguments after the folder's file, words of the reason)
REFUSED = [
    ("missing", ("absent.gds",), "no such file"),
    ("no_link", ("no_link.gds",), "cell no_link has no rsil body"),
    ("missing_cell", ("clean.gds", "--cell", "nosuch"), "has no cell named nosuch"),
    ("two_tops", ("two_tops.gds",), "has 2 top cells (clean, spare)"),
    ("junk", ("junk.gds",), "cannot be read as a layout (Stream has unknown format"),
    ("truncated", ("truncated.gds",), "cannot be read as a layout (Unexpected end-of-file"),
    ("empty", ("empty.gds",), "cannot be read as a layout"),
    ("folder", ("",), "is not a file"),
]


@pytest.mark.parametrize("name,arguments,words", REFUSED)
def test_refused(cases, tmp_path, name, arguments, words):
    # Write the bad files for this case
    (tmp_path / "junk.gds").write_bytes(random.Random(7).randbytes(4096))
    whole = (cases / "clean.gds").read_bytes()
    (tmp_path / "truncated.gds").write_bytes(whole[: len(whole) // 2])
    (tmp_path / "empty.gds").write_bytes(b"")
    for drawn in ("no_link", "clean", "two_tops"):
        (tmp_path / f"{drawn}.gds").write_bytes((cases / f"{drawn}.gds").read_bytes())

    target = tmp_path / arguments[0] if arguments[0] else tmp_path
    code, out, err = run(target, *arguments[1:])
    print(f"{name}: {err.strip()}")
    assert code == 2
    assert out == ""
    assert f"nwell: error: {target}: " in err
    assert words in err


def test_command_line(cases):
    for name, expected in (("clean", 0), ("outside", 1), ("absent", 2)):
        result = subprocess.run([sys.executable, "-m", "khufusesizer.nwell", str(cases / f"{name}.gds")],
                                capture_output=True, text=True, cwd=ROOT, timeout=60)
        print(f"python3 -m khufusesizer.nwell {name}.gds: exit {result.returncode}")
        assert result.returncode == expected, result.stdout + result.stderr
