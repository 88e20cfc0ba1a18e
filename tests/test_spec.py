# Specification reader tests

import tomllib
from pathlib import Path

import pytest

from khufusesizer import spec
from khufusesizer.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
GOOD = {
    "efuse_otp_4x8": ROOT / "spec" / "efuse_otp_4x8.yaml",
    "efuse_otp_8x8": ROOT / "spec" / "efuse_otp_8x8.yaml",
}
LIMITS = ROOT / "signoff" / "efuse_otp.limits.toml"

ROW_FIELDS = ("name", "figure", "min", "max", "unit", "stretch", "corners", "samples", "statistic")
CORNER_FIELDS = ("name", "process", "vdd", "temp", "res", "cap")

def faulty(tmp_path, name, old, new):
    """Write the 4x8 file with one text replaced, once, under the case's name."""
    text = GOOD["efuse_otp_4x8"].read_text()
    assert text.count(old) == 1, f"{name}: '{old}' is not in the 4x8 file exactly once"
    path = tmp_path / name / "efuse_otp_4x8.yaml"
    path.parent.mkdir()
    path.write_text(text.replace(old, new))
    return path


def refused(path, key, reason):
    """Load a bad file and check that its error names the file, the key and the reason."""
    with pytest.raises(InputError) as caught:
        spec.load(path)
    message = str(caught.value)
    print(f"refused: {message}")
    assert Path(caught.value.path) == Path(path)
    assert path.name in message
    assert key in message
    assert reason in message


# Good files
@pytest.mark.parametrize("name", sorted(GOOD))
def test_good_file_loads(name):
    loaded = spec.load(GOOD[name])
    print(f"loaded {name}: {loaded.rows}x{loaded.columns}, {len(loaded.corners)} corners, {len(loaded.limits)} rows")
    assert loaded.name == name
    assert loaded.kit == "ihp-sg13g2"
    assert (loaded.rows, loaded.columns) == {"efuse_otp_4x8": (4, 8), "efuse_otp_8x8": (8, 8)}[name]
    assert (loaded.vdd, loaded.vio) == (1.2, 3.3)
    assert (loaded.link_device, loaded.link_width_um, loaded.intact_ohm) == ("rsil", 0.5, (50, 200))
    assert loaded.program_current_ma == 10
    assert loaded.read_device == "sg13_lv_nmos"
    assert set(loaded.bounds) == set(spec.VARIABLES)


def test_files_differ_only_by_size():
    lines = [GOOD[name].read_text().splitlines() for name in sorted(GOOD)]
    assert len(lines[0]) == len(lines[1])
    changed = [first.split(":")[0].strip() for first, second in zip(*lines) if first != second]
    print(f"lines that differ: {changed}")
    assert changed == ["# efuse_otp 4x8 specification", "name", "rows", "pd_pmos_w_um"]


# Limits table against the locked file
@pytest.mark.parametrize("name", sorted(GOOD))
def test_limits_match_locked_file(name):
    locked = tomllib.loads(LIMITS.read_text())
    loaded = spec.load(GOOD[name])
    table = spec.limits_table(loaded)
    assert loaded.kit == locked["kit"]

    # Compare corners
    assert len(table["corners"]) == len(locked["corner"])
    for ours, theirs in zip(table["corners"], locked["corner"]):
        print(f"{name}: corner {theirs['name']}")
        assert set(theirs) <= set(CORNER_FIELDS) | {"params"}
        assert set(theirs["params"]) == {"vio"}
        assert {field: ours[field] for field in CORNER_FIELDS} == {field: theirs.get(field) for field in CORNER_FIELDS}
        assert ours["vio"] == theirs["params"]["vio"]

    # Compare rows
    assert len(table["rows"]) == len(locked["spec"])
    for ours, theirs in zip(table["rows"], locked["spec"]):
        print(f"{name}: row {theirs['name']}")
        assert set(theirs) <= set(ROW_FIELDS) | {"about", "reason"}
        expected = {field: theirs.get(field) for field in ROW_FIELDS}
        expected["stretch"] = theirs.get("stretch", False)
        assert ours == expected


# Kits that cannot be used, with the bad input cases in tests/test_input.py
def test_unsupported_kit_is_refused(tmp_path, monkeypatch):
    (tmp_path / "kits" / "nokit").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    refused(faulty(tmp_path, "unsupported", "kit: ihp-sg13g2\n", "kit: nokit\n"), "kit", "is not supported")


def test_kit_looked_up_under_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    refused(GOOD["efuse_otp_4x8"], "kit", "is not installed on this machine")


def test_kit_refused_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    refused(GOOD["efuse_otp_4x8"], "kit", "PDK_ROOT is not set")


# Reading only
def test_load_writes_nothing(tmp_path):
    path = tmp_path / "efuse_otp_4x8.yaml"
    path.write_text(GOOD["efuse_otp_4x8"].read_text())
    before = {entry: entry.stat().st_mtime_ns for entry in tmp_path.rglob("*")}
    spec.load(path)
    after = {entry: entry.stat().st_mtime_ns for entry in tmp_path.rglob("*")}
    assert after == before


# Aim inside the limits
def test_aim_moves_inward():
    loaded = spec.load(GOOD["efuse_otp_4x8"])
    assert spec.aim(loaded, "rsense_normal") == (None, pytest.approx(1800))
    assert spec.aim(loaded, "program_current") == (pytest.approx(11), None)
    assert spec.aim(loaded, "area") == (None, 30000)
    with pytest.raises(KeyError):
        spec.aim(loaded, "speed")


# Corner lookup
def test_corner_by_name():
    loaded = spec.load(GOOD["efuse_otp_4x8"])
    slow = loaded.corner("slow", "the test")
    print(f"corner: {slow}")
    assert (slow.process, slow.vdd, slow.vio, slow.temp, slow.res) == ("ss", 1.08, 2.97, 125, "wcs")
    with pytest.raises(InputError) as caught:
        loaded.corner("cold", "case rc9")
    assert str(caught.value) == f"{GOOD['efuse_otp_4x8']}: has no corner cold, which case rc9 needs"


# Supply ranges against the hand calculation, 10% about 1.2 and 1.5 V and about 3.3 V
def test_supply_ranges(installed_kit):
    core, io = spec.supply_ranges(installed_kit)
    print(f"spec: vdd {core} V, vio {io} V")
    assert core == (pytest.approx(0.9 * 1.2), pytest.approx(1.1 * 1.5))
    assert io == (pytest.approx(2.97), pytest.approx(3.63))
