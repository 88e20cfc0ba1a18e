# Link cover check tests

import contextlib
import io
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from khufusesizer import cells, kit, link_cover

ROOT = Path(__file__).resolve().parents[1]
DRAW = ROOT / "tests" / "cases" / "link_cover" / "draw_cases.py"
SIZES = ROOT / "sizing" / "efuse_otp_4x8.sizes.yaml"
BOUNDS = ROOT / "tests" / "cases" / "read_bounds"
ROWS = 4

# Passing cases: (layout, links)
PASSES = [
    ("clean", 1),
    ("edge_side", 1),
    ("edge_end", 1),
    ("two_links", 2),
]

# Failing cases: (layout, failed links, links, words of the report)
FAILS = [
    ("past_side", 1, 1, "Metal3 over the body at (0, 0; 0.005, 5) um"),
    ("past_end", 1, 1, "Metal2 over the body at (0, 4.995; 0.5, 5) um"),
    *[(f"over_{layer}", 1, 1, f"{layer} over the body at (0.15, 2.4; 0.35, 2.6) um")
      for layer in link_cover.VIAS],
    *[(f"over_{layer}", 1, 1, f"{layer} over the body at (0, 2; 0.5, 3) um")
      for layer in link_cover.CONDUCTORS if layer not in link_cover.VIAS],
    *[(f"open_{layer}", 1, 1, f"{layer} leaves the body open at (0, 0; 0.5, 5) um") for layer in link_cover.NOFILL],
    ("short_block", 1, 1, "GatPoly.nofill leaves the body open at (0, 4.995; 0.5, 5) um"),
    ("two_links_first_bad", 1, 2, "Metal4 over the body at (0, 1; 0.5, 1.5) um"),
    ("two_links_second_bad", 1, 2, "Metal4 over the body at (5, 1; 5.5, 1.5) um"),
]


def klayout(arguments, installed_kit):
    environment = dict(os.environ, KLAYOUT_PATH=str(installed_kit.klayout_path), PDK="ihp-sg13g2")
    return subprocess.run(["klayout", "-zz", *arguments], capture_output=True, text=True, env=environment,
                          timeout=300)


@pytest.fixture(scope="session")
def cases(tmp_path_factory, installed_kit):
    folder = tmp_path_factory.mktemp("link_cover")
    result = klayout(["-rd", f"folder={folder}", "-r", str(DRAW)], installed_kit)
    assert result.returncode == 0, result.stdout + result.stderr
    names = [name for name, *_ in PASSES + FAILS] + ["no_link", "two_tops"]
    missing = [name for name in names if not (folder / f"{name}.gds").is_file()]
    assert not missing, f"draw_cases.py did not draw {missing}: {result.stdout}{result.stderr}"
    print(f"drew {len(names)} layouts in {folder}")
    return folder


def run(*arguments):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = link_cover.main([str(argument) for argument in arguments])
    return code, out.getvalue(), err.getvalue()


@pytest.mark.parametrize("name,links", PASSES)
def test_passes(cases, name, links):
    code, out, err = run(cases / f"{name}.gds")
    print(f"{name}: {out.strip().splitlines()[-1]}")
    assert code == 0, out + err
    assert out.strip().splitlines()[-1] == f"link cover: PASS ({links} link{'s' if links > 1 else ''})"
    assert out.count(": pass") == links


@pytest.mark.parametrize("name,failed,links,words", FAILS)
def test_fails(cases, name, failed, links, words):
    code, out, err = run(cases / f"{name}.gds")
    print(f"{name}: {out.strip().splitlines()[-1]}")
    assert code == 1, out + err
    assert out.strip().splitlines()[-1] == f"link cover: FAIL ({failed} of {links} links)"
    assert words in out
    assert "PASS" not in out


def test_one_bad_link_of_two(cases):
    for name, bad, good in (("two_links_first_bad", 0, 1), ("two_links_second_bad", 1, 0)):
        lines = run(cases / f"{name}.gds")[1].splitlines()
        print(f"{name}: link {bad + 1} fails, link {good + 1} passes")
        assert ": FAIL, " in lines[bad]
        assert lines[good].endswith(": pass")


def test_chosen_cell(cases):
    code, out, err = run(cases / "two_tops.gds", "--cell", "clean")
    print(f"two_tops --cell clean: {out.strip().splitlines()[-1]}")
    assert code == 0, out + err
    assert out.strip().endswith("link cover: PASS (1 link)")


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
    (tmp_path / "junk.gds").write_bytes(random.Random(11).randbytes(4096))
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
    assert f"link cover: error: {target}: " in err
    assert words in err


def test_command_line(cases):
    for name, expected in (("clean", 0), ("over_Metal3", 1), ("absent", 2)):
        result = subprocess.run([sys.executable, "-m", "khufusesizer.link_cover", str(cases / f"{name}.gds")],
                                capture_output=True, text=True, cwd=ROOT, timeout=60)
        print(f"python3 -m khufusesizer.link_cover {name}.gds: exit {result.returncode}")
        assert result.returncode == expected, result.stdout + result.stderr


# Drawn cells that hold links, with their link counts
LINKED = [(name, len(cells.get(name).links())) for name in cells.with_links(ROWS)]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, installed_kit):
    folder = tmp_path_factory.mktemp("cells")
    for name, _ in LINKED:
        print(f"layout: drawing {name} from the 4x8 sizes")
        result = klayout(["-rd", f"cell={name}", "-rd", f"sizes={SIZES}", "-rd", f"gds={folder / name}.gds",
                          "-r", str(ROOT / "layout" / "draw.py")], installed_kit)
        assert result.returncode == 0, result.stderr
    return folder


@pytest.mark.parametrize("name,links", LINKED)
def test_cells_pass(name, links, drawn, capsys):
    assert link_cover.main([str(drawn / f"{name}.gds")]) == 0
    out = capsys.readouterr().out.strip()
    print(f"{name}: {out.splitlines()[-1]}")
    assert out.endswith(f"link cover: PASS ({links} links)")


def test_widest_read_nmos_passes(tmp_path, installed_kit, capsys):
    sizes = BOUNDS / "maximum" / "efuse_otp_4x8.sizes.yaml"
    gds = tmp_path / "efuse_bitcell.gds"
    print("layout: drawing efuse_bitcell at the maximum of the read bounds")
    result = klayout(["-rd", "cell=efuse_bitcell", "-rd", f"sizes={sizes}", "-rd", f"gds={gds}",
                      "-r", str(ROOT / "layout" / "draw.py")], installed_kit)
    assert result.returncode == 0, result.stderr
    assert link_cover.main([str(gds)]) == 0
    out = capsys.readouterr().out.strip()
    print(f"efuse_bitcell at the maximum: {out.splitlines()[-1]}")
    assert out.endswith("link cover: PASS (2 links)")


def test_kit_names_every_layer(installed_kit):
    names = [*link_cover.CONDUCTORS, *link_cover.NOFILL]
    print(f"{len(names)} layers: {', '.join(names)}")
    for name in names:
        assert kit.load().layer(name)
