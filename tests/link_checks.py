# Tests shared by the link checks

import contextlib
import io
import random
import subprocess
import sys
from pathlib import Path

import pytest

from copies import klayout

ROOT = Path(__file__).resolve().parents[1]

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

# Parameters of the shared tests, each from the class attribute named
TABLES = {"test_passes": ("name,links", "PASSES"), "test_fails": ("name,failed,links,words", "FAILS"),
          "test_refused": ("name,arguments,words", "REFUSED")}


def pytest_generate_tests(metafunc):
    entry = TABLES.get(metafunc.function.__name__)
    if metafunc.cls is not None and issubclass(metafunc.cls, LinkCheck) and entry is not None:
        names, table = entry
        metafunc.parametrize(names, getattr(metafunc.cls, table))


class LinkCheck:
    """The tests of a link check on its drawn cases. A subclass names the check's module, label, case script,
    passing and failing cases, and a failing case for the command line."""

    REFUSED = REFUSED

    @pytest.fixture(scope="class")
    @classmethod
    def cases(cls, tmp_path_factory, installed_kit):
        folder = tmp_path_factory.mktemp(cls.LABEL.replace(" ", "_"))
        result = klayout(["-rd", f"folder={folder}", "-r", str(cls.DRAW)])
        assert result.returncode == 0, result.stdout + result.stderr
        names = [name for name, *_ in cls.PASSES + cls.FAILS] + ["no_link", "two_tops"]
        missing = [name for name in names if not (folder / f"{name}.gds").is_file()]
        assert not missing, f"draw_cases.py did not draw {missing}: {result.stdout}{result.stderr}"
        print(f"drew {len(names)} layouts in {folder}")
        return folder

    def run(self, *arguments):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = self.MODULE.main([str(argument) for argument in arguments])
        return code, out.getvalue(), err.getvalue()

    def test_passes(self, cases, name, links):
        code, out, err = self.run(cases / f"{name}.gds")
        print(f"{name}: {out.strip().splitlines()[-1]}")
        assert code == 0, out + err
        assert out.strip().splitlines()[-1] == f"{self.LABEL}: PASS ({links} link{'s' if links > 1 else ''})"
        assert out.count(": pass") == links

    def test_fails(self, cases, name, failed, links, words):
        code, out, err = self.run(cases / f"{name}.gds")
        print(f"{name}: {out.strip().splitlines()[-1]}")
        assert code == 1, out + err
        assert out.strip().splitlines()[-1] == f"{self.LABEL}: FAIL ({failed} of {links} links)"
        assert words in out
        assert "PASS" not in out

    def test_one_bad_link_of_two(self, cases):
        for name, bad, good in (("two_links_first_bad", 0, 1), ("two_links_second_bad", 1, 0)):
            lines = self.run(cases / f"{name}.gds")[1].splitlines()
            print(f"{name}: link {bad + 1} fails, link {good + 1} passes")
            assert ": FAIL, " in lines[bad]
            assert lines[good].endswith(": pass")

    def test_chosen_cell(self, cases):
        code, out, err = self.run(cases / "two_tops.gds", "--cell", "clean")
        print(f"two_tops --cell clean: {out.strip().splitlines()[-1]}")
        assert code == 0, out + err
        assert out.strip().endswith(f"{self.LABEL}: PASS (1 link)")

    def test_refused(self, cases, tmp_path, name, arguments, words):
        # Write the bad files for this case
        (tmp_path / "junk.gds").write_bytes(random.Random(7).randbytes(4096))
        whole = (cases / "clean.gds").read_bytes()
        (tmp_path / "truncated.gds").write_bytes(whole[: len(whole) // 2])
        (tmp_path / "empty.gds").write_bytes(b"")
        for drawn in ("no_link", "clean", "two_tops"):
            (tmp_path / f"{drawn}.gds").write_bytes((cases / f"{drawn}.gds").read_bytes())

        target = tmp_path / arguments[0] if arguments[0] else tmp_path
        code, out, err = self.run(target, *arguments[1:])
        print(f"{name}: {err.strip()}")
        assert code == 2
        assert out == ""
        assert f"{self.LABEL}: error: {target}: " in err
        assert words in err

    def test_command_line(self, cases):
        command = self.MODULE.__name__
        for name, expected in (("clean", 0), (self.FAILING, 1), ("absent", 2)):
            result = subprocess.run([sys.executable, "-m", command, str(cases / f"{name}.gds")],
                                    capture_output=True, text=True, cwd=ROOT, timeout=60)
            print(f"python3 -m {command} {name}.gds: exit {result.returncode}")
            assert result.returncode == expected, result.stdout + result.stderr
