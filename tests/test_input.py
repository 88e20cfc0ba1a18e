# Bad input through the command line

import shutil
import subprocess
import sys
import tomllib

import pytest

from copies import ROOT, SIZES, sizes_file
from khufusesizer.__main__ import main
from khufusesizer.yamlfile import read_yaml

SPEC = ROOT / "spec" / "efuse_otp_4x8.yaml"
CASES = ROOT / "tests" / "cases"


def cases(kind):
    table = tomllib.loads((CASES / kind / "cases.toml").read_text())["case"]
    return [pytest.param(case, id=f"{kind}.{case['id']}") for case in table]


def changed(text, old, new, label):
    """Replace each old text, found exactly once, by its new text."""
    old, new = ([old], [new]) if isinstance(old, str) else (old, new)
    assert len(old) == len(new), f"{label}: old and new differ in length"
    for before, after in zip(old, new):
        assert text.count(before) == 1, f"{label}: '{before}' is not in the file exactly once"
        text = text.replace(before, after)
    return text


def split_after_bitcell(text):
    """The sizes text up to the end of the efuse_bitcell block, where the cases make their changes, and the rest."""
    marker = "\n  bl_column:"
    assert text.count(marker) == 1, f"the sizes file has no single '{marker.strip()}' block after efuse_bitcell"
    index = text.index(marker) + 1
    return text[:index], text[index:]


def judged(case, path, code, error, output):
    """Check one run: refused with file, key and reason and nothing written, or accepted."""
    lines = error.splitlines()
    print(f"{case['id']}: exit {code}, {lines[0] if lines else 'no message'}")
    assert "Traceback" not in error
    if "reason" not in case:
        assert code == 0, error
        return
    assert code == 2
    assert len(lines) == 1 and lines[0].startswith(f"error: {path}: "), error
    assert case["key"] in lines[0]
    assert case["reason"] in lines[0]
    assert output(), "the refused run left output behind"


@pytest.mark.parametrize("case", cases("spec"))
def test_specification_case(case, tmp_path, capsys):
    path = tmp_path / "spec" / f"{case.get('as', 'efuse_otp_4x8')}.yaml"
    path.parent.mkdir()
    if "file" in case:
        path = path.parent / case["file"]
        source = CASES / "spec" / case["file"]
        if case["id"] == "absent":
            assert not source.exists()
        else:
            shutil.copy(source, path)
    else:
        path.write_text(changed(SPEC.read_text(), case["old"], case["new"], case["id"]))
    before = sorted(tmp_path.rglob("*"))
    code = main(["spec", str(path)])
    judged(case, path, code, capsys.readouterr().err, lambda: sorted(tmp_path.rglob("*")) == before)


@pytest.mark.parametrize("case", cases("sizes"))
def test_sizes_case(case, tmp_path, capsys):
    name = f"{case.get('as', 'efuse_otp_4x8')}.sizes.yaml"
    if "file" in case:
        source = CASES / "sizes" / case["file"]
        path = sizes_file(tmp_path, "", case["file"])
        if case["id"] == "absent":
            assert not source.exists()
            path.unlink()
        else:
            shutil.copy(source, path)
    else:
        head, tail = split_after_bitcell(SIZES.read_text())
        path = sizes_file(tmp_path, changed(head, case["old"], case["new"], case["id"]) + tail, name)

    # Output folder that does not exist, an existing file, or a folder under a file
    out = tmp_path / "out"
    if case.get("out") == "file":
        out.write_text("a file\n")
    elif case.get("out") == "under_file":
        out.write_text("a file\n")
        out = out / "netlists"
    before = sorted(tmp_path.rglob("*"))
    code = main(["netlists", str(path), "--out", str(out)])
    error = capsys.readouterr().err
    if "reason" in case:
        error = error.replace(f"error: {out}: ", f"error: {path}: {out.name} ", 1)
    judged(case, path, code, error, lambda: sorted(tmp_path.rglob("*")) == before)
    if code == 0:
        committed = sorted(entry.name for entry in (ROOT / "netlists").iterdir())
        assert sorted(entry.name for entry in out.iterdir()) == committed


# The command itself, as a user runs it
def test_command_exits_2_with_one_line():
    case = CASES / "spec" / "binary.yaml"
    result = subprocess.run([sys.executable, "-m", "khufusesizer", "spec", str(case)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    print(f"command: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode == 2 and result.stdout == ""
    assert result.stderr == f"error: {case}: is not UTF-8 text (byte 0x89 at line 1, column 1)\n"


# Scalars as YAML 1.2 core reads them
@pytest.mark.parametrize("text, value", [
    ("1e1", 10.0), ("1.0e9", 1e9), ("-2E-3", -0.002), (".5", 0.5), ("010", 10), ("0o10", 8), ("0x10", 16),
    ("on", "on"), ("yes", "yes"), ("True", True), ("false", False), ("1_000", "1_000"), ("1:30", "1:30"),
    ("2026-12-23", "2026-12-23"), ("~", None),
])
def test_scalar(tmp_path, text, value):
    path = tmp_path / "scalar.yaml"
    path.write_text(f"value: {text}\n")
    read = read_yaml(path)["value"]
    print(f"yaml: {text} reads as {read!r}")
    assert read == value and type(read) is type(value)
