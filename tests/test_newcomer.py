# First runs of a new user

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"


def clean_environment(**changes):
    """The caller's environment without make's own variables, with changes; None removes a variable."""
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "PYTEST_ADDOPTS")}
    for key, value in changes.items():
        if value is None:
            environment.pop(key, None)
        else:
            environment[key] = value
    return environment


def snapshot(folder):
    """Name, size and time of every file under a folder, to show that a run left it alone."""
    if not folder.is_dir():
        return {}
    return {str(path.relative_to(folder)): (path.stat().st_size, path.stat().st_mtime_ns)
            for path in sorted(folder.rglob("*")) if path.is_file()}


def summary(output):
    """Counts of the last pytest summary line, such as {'failed': 3, 'passed': 5}."""
    lines = [line for line in output.splitlines() if re.match(r"^=+ .* in [0-9.]+s", line)]
    assert lines, f"no pytest summary line in:\n{output}"
    return {word: int(count) for count, word in re.findall(r"(\d+) (\w+)", lines[-1])}


# Unit tests without PDK_ROOT
def test_kit_tests_fail_without_pdk_root():
    result = subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "tests/test_kit.py"],
                            capture_output=True, text=True, cwd=ROOT, timeout=120,
                            env=clean_environment(PDK_ROOT=None))
    output = result.stdout + result.stderr
    counts = summary(output)
    print(f"pytest tests/test_kit.py without PDK_ROOT: exit {result.returncode}, {counts}")
    assert result.returncode == 1, output
    assert counts.get("failed", 0) > 0, output
    assert not {"error", "errors", "skipped", "xfailed"} & set(counts), output
    assert "ERROR collecting" not in output
    assert "PDK_ROOT: is not set; it must name the folder that holds the ihp-sg13g2 kit" in output


# make with an empty PDK_ROOT
def test_make_stops_on_an_empty_kit_folder(tmp_path, build_lock):
    empty = tmp_path / "pdk"
    empty.mkdir()

    # Put recording stand-ins for klayout and signoff first on PATH
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("klayout", "signoff"):
        script = tools / tool
        script.write_text(f"#!/bin/sh\ntouch '{tmp_path}/{tool}.ran'\nexit 1\n")
        script.chmod(0o755)

    # Hold the build lock, so that no other worker draws into build/ between the two snapshots
    with build_lock():
        before = [snapshot(BUILD / "netlists"), snapshot(BUILD / "gds")]
        result = subprocess.run(["make", "-C", str(ROOT), "-k"], capture_output=True, text=True, timeout=120,
                                env=clean_environment(PDK_ROOT=str(empty),
                                                      PATH=f"{tools}{os.pathsep}{os.environ['PATH']}"))
        after = [snapshot(BUILD / "netlists"), snapshot(BUILD / "gds")]
    output = result.stdout + result.stderr
    print(f"make -k with PDK_ROOT={empty}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0, output
    assert f"{empty}/ihp-sg13g2: is no folder, so kit 'ihp-sg13g2' is not installed on this machine" in output
    assert not (tmp_path / "klayout.ran").exists(), output
    assert not (tmp_path / "signoff.ran").exists(), output
    assert "SG13_dev" not in output
    assert after == before


# make for a specification without sizes
def test_make_names_missing_sizes(build_lock):
    sizes = ROOT / "sizing" / "efuse_otp_8x8.sizes.yaml"
    assert not sizes.exists(), f"{sizes} exists now, so this case needs another specification without sizes"

    with build_lock():
        before = snapshot(BUILD / "netlists")
        result = subprocess.run(["make", "-C", str(ROOT), "SPEC=spec/efuse_otp_8x8.yaml", "netlists"],
                                capture_output=True, text=True, timeout=120, env=clean_environment())
        after = snapshot(BUILD / "netlists")
    output = result.stdout + result.stderr
    print(f"make SPEC=spec/efuse_otp_8x8.yaml netlists: exit {result.returncode}")
    print(result.stderr.strip())
    assert result.returncode != 0, output
    assert "sizing/efuse_otp_8x8.sizes.yaml: the sizes of spec/efuse_otp_8x8.yaml have not been made yet." in output
    assert "The sizer (not built yet) will write sizing/NAME.sizes.yaml" in output
    assert "'make SPEC=spec/efuse_otp_8x8.yaml spec' checks the specification" in output
    assert "cannot be read" not in output
    assert after == before


# Listed misses of signoff/pending
CASES = """import pytest


@pytest.mark.parametrize("value", [1, 2, 3], ids=["holds", "breaks", "mended"])
def test_value(value):
    print(f"value {value}")
    assert value != 2
"""

PENDING = """efuse_otp:spec:pattern*   a row of signoff's own
miss:*                    a pattern row, which marks nothing
miss:breaks               fails on purpose
miss:mended               passes again
"""


def misses_project(folder):
    """A project in folder that holds the three cases and a copy of these tests' conftest.py; returns its pending
    list, not written yet."""
    (folder / "pytest.ini").write_text("[pytest]\ntestpaths = tests\n")
    (folder / "tests").mkdir()
    shutil.copy(ROOT / "tests" / "conftest.py", folder / "tests" / "conftest.py")
    (folder / "tests" / "test_cases.py").write_text(CASES)
    (folder / "signoff").mkdir()
    return folder / "signoff" / "pending"


def run_pytest(folder, *arguments):
    """pytest -rA in a project folder: its exit code and output."""
    result = subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "-rA", *arguments],
                            capture_output=True, text=True, cwd=folder, timeout=60,
                            env=clean_environment(PYTHONPATH=str(ROOT)))
    return result.returncode, result.stdout + result.stderr


def marked_and_mended(tmp_path, *options):
    """Mark a failing and a passing case in a new project, run its tests with the options, and return its list."""
    pending = misses_project(tmp_path)
    pending.write_text(PENDING)
    code, output = run_pytest(tmp_path, *options)
    counts = summary(output)
    print(f"listed breaks and mended {' '.join(options)}: exit {code}, {counts}")
    assert code == 1, output
    assert counts == {"failed": 1, "passed": 1, "xfailed": 1}, output
    assert "pending: 2 listed misses marked as strict xfail" in output
    assert re.search(r"XFAIL tests/test_cases.py::test_value\[breaks\] - fails on purpose", output), output
    assert "[XPASS(strict)] passes again" in output
    return pending


def test_listed_misses(tmp_path):
    pending = marked_and_mended(tmp_path)

    # Refuse a row for nothing in a whole run, not in a run of one file
    pending.write_text(PENDING + "miss:renamed              matches nothing\n")
    code, output = run_pytest(tmp_path)
    print(f"listed renamed, whole run: exit {code}")
    assert code == 4, output
    assert f"{pending}: miss:renamed matches no collected test" in output
    code, output = run_pytest(tmp_path, "tests/test_cases.py")
    print(f"listed renamed, one file: exit {code}, {summary(output)}")
    assert code == 1 and "matches no collected test" not in output, output

    # Refuse a miss row without a reason
    pending.write_text("miss:breaks\n")
    code, output = run_pytest(tmp_path, "tests/test_cases.py")
    print(f"row without a reason: exit {code}")
    assert code == 4 and f"{pending}: line 1: a miss row needs a case and a reason" in output, output


# The same listed misses with the tests spread over two workers, as make test runs them
def test_listed_misses_on_two_workers(tmp_path):
    pending = marked_and_mended(tmp_path, "-n", "2")

    # Refuse a row for nothing
    pending.write_text(PENDING + "miss:renamed              matches nothing\n")
    code, output = run_pytest(tmp_path, "-n", "2")
    print(f"listed renamed on two workers: exit {code}")
    assert code == 4, output
    assert f"{pending}: miss:renamed matches no collected test" in output
