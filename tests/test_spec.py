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
CASES = ROOT / "tests" / "cases" / "spec"
LIMITS = ROOT / "signoff" / "efuse_otp.limits.toml"

ROW_FIELDS = ("name", "figure", "min", "max", "unit", "stretch", "corners", "samples", "statistic")
CORNER_FIELDS = ("name", "process", "vdd", "temp", "res", "cap")

# Bad cases: (name, text in the 4x8 file, its replacement, key, words of the reason)
FAULTS = [
    ("missing_key", "  vio: 3.3\n", "", "supplies.vio", "is missing"),
    ("wrong_type", "rows: 4\n", "rows: four\n", "rows", "must be a whole number"),
    ("unknown_key", "  width_um: 0.5\n", "  width_um: 0.5\n  length_um: 5\n", "link.length_um", "is not a known key"),
    ("min_above_max", "program_nmos_w_um: {min: 20, max: 160}", "program_nmos_w_um: {min: 200, max: 160}",
     "sizer.bounds.program_nmos_w_um.min", "is above max 160"),
    ("columns_not_power", "columns: 8\n", "columns: 6\n", "columns", "must be a power of two"),
    ("rows_below_two", "rows: 4\n", "rows: 1\n", "rows", "must be a power of two of at least 2"),
    ("nokit", "kit: ihp-sg13g2\n", "kit: nokit\n", "kit", "is not installed on this machine"),
]

# Edge cases past and just inside a check
EDGES = [
    ("rows_two", "rows: 4\n", "rows: 2\n", None, None),
    ("intact_equal", "{min: 50, max: 200}", "{min: 200, max: 200}", None, None),
    ("intact_above", "{min: 50, max: 200}", "{min: 201, max: 200}", "link.intact_ohm.min", "is above max 200"),
    ("link_narrow", "width_um: 0.5", "width_um: 0.4", "link.width_um", "below the least allowed value 0.5"),
    ("read_width_at_four", "read_nmos_w_um: {min: 0.6,", "read_nmos_w_um: {min: 0.6,", None, None),
    ("read_width_under_four", "read_nmos_w_um: {min: 0.6,", "read_nmos_w_um: {min: 0.59,", "sizer.bounds.read_nmos_w_um.min",
     "below the least allowed value 0.6"),
    ("hv_read_width", "read_device: sg13_lv_nmos", "read_device: sg13_hv_nmos", "sizer.bounds.read_nmos_w_um.min",
     "below the least allowed value 1.2"),
    ("read_device", "read_device: sg13_lv_nmos", "read_device: sg13_lv_pmos", "read_device",
     "is not one of sg13_lv_nmos, sg13_hv_nmos"),
    ("length_short", "sense_l_um: {min: 0.13,", "sense_l_um: {min: 0.12,", "sizer.bounds.sense_l_um.min",
     "below the least allowed value 0.13"),
    ("taps_float", "read_timer_taps: {min: 2,", "read_timer_taps: {min: 2.5,", "sizer.bounds.read_timer_taps.min",
     "must be a whole number"),
    ("pair_split", "    program_nmos_w_um: {min: 20, max: 160}\n",
     "    program_nmos_w_um: {min: 20, max: 160}\n    mn3_w_um: {min: 20, max: 160}\n", "sizer.bounds.mn3_w_um",
     "is not a known key"),
    ("variable_missing", "    sense_l_um: {min: 0.13, max: 1}\n", "", "sizer.bounds.sense_l_um", "is missing"),
    ("variable_unknown", "    read_timer_taps:", "    mn5_w_um: {min: 1, max: 2}\n    read_timer_taps:",
     "sizer.bounds.mn5_w_um", "is not a known key"),
    ("guard_high", "rd_to_dout: 0.1", "rd_to_dout: 1", "sizer.guard_band.rd_to_dout", "not including 1"),
    ("guard_near_one", "rd_to_dout: 0.1", "rd_to_dout: 0.99", None, None),
    ("guard_negative", "rd_to_dout: 0.1", "rd_to_dout: -0.1", "sizer.guard_band.rd_to_dout", "must lie from 0"),
    ("guard_missing", "    recovery: 0\n", "", "sizer.guard_band.recovery", "is missing"),
    ("guard_unknown", "    recovery: 0\n", "    recovery: 0\n    speed: 0.1\n", "sizer.guard_band.speed",
     "names no row of limits"),
    ("row_min_above_max", "max: 2000, unit: ohm", "min: 2001, max: 2000, unit: ohm", "limits.rsense_normal.min",
     "is above max 2000"),
    ("row_no_limit", "figure: recovery.bit_errors, max: 0}", "figure: recovery.bit_errors}", "limits.recovery",
     "has neither min nor max"),
    ("row_corner", "min: 10, unit: mA}", "min: 10, unit: mA, corners: [tt, cold]}", "limits.program_current.corners[1]",
     "'cold' is not one of the corners"),
    ("row_twice", "  - {name: recovery,", "  - {name: mode_bias,", "limits.mode_bias.name", "is given twice"),
    ("statistic_alone", "samples: 50, statistic", "statistic", "limits.sense_margin.statistic", "needs samples"),
    ("statistic_unknown", "statistic: sigma", "statistic: median", "limits.sense_margin.statistic",
     "is not one of mean, sigma"),
    ("stretch_word", "um2, stretch: true}", "um2, stretch: yes please}", "limits.area.stretch", "must be true or false"),
    ("corner_process", "process: sf", "process: sx", "corners.shift.process", "is not one of tt, ss"),
    ("corner_res", "res: bcs, cap: bcs", "res: typ, cap: bcs", "corners.fast.res", "is not one of bcs, wcs"),
    ("duplicate_key", "rows: 4\n", "rows: 4\nrows: 8\n", "line", "duplicate key 'rows'"),
]


def faulty(tmp_path, name, old, new):
    """Write the 4x8 file with one text replaced, once, under the case's name."""
    text = GOOD["efuse_otp_4x8"].read_text()
    assert text.count(old) == 1, f"{name}: '{old}' is not in the 4x8 file exactly once"
    path = tmp_path / f"{name}.yaml"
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


# Bad files
@pytest.mark.parametrize("name, old, new, key, reason", FAULTS, ids=[fault[0] for fault in FAULTS])
def test_bad_file_is_refused(tmp_path, name, old, new, key, reason):
    refused(faulty(tmp_path, name, old, new), key, reason)


def test_missing_file_is_refused():
    path = CASES / "absent.yaml"
    assert not path.exists()
    refused(path, "absent.yaml", "cannot be read")


def test_garbled_file_is_refused():
    refused(CASES / "garbled.yaml", "line 4", "is not valid YAML")


def test_empty_file_is_refused(tmp_path):
    path = tmp_path / "empty.yaml"
    path.write_text("")
    refused(path, "the file", "must be a mapping")


@pytest.mark.parametrize("name, old, new, key, reason", EDGES, ids=[edge[0] for edge in EDGES])
def test_edge(tmp_path, name, old, new, key, reason):
    path = faulty(tmp_path, name, old, new)
    if key is None:
        print(f"loads: {name}")
        spec.load(path)
    else:
        refused(path, key, reason)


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
