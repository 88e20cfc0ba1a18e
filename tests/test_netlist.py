# Sizes and netlist tests

from pathlib import Path

import pytest

from khufusesizer import netlist, sizes
from khufusesizer.__main__ import main
from khufusesizer.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizing" / "efuse_otp_4x8.sizes.yaml"
GOOD = SIZES.read_text()


def write(tmp_path, text, name="case.sizes.yaml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def changed(old, new):
    assert GOOD.count(old) == 1, old
    return GOOD.replace(old, new)


def test_bitcell_devices_and_nets(monkeypatch):
    monkeypatch.chdir(ROOT)
    text = netlist.cell("efuse_bitcell", "sizing/efuse_otp_4x8.sizes.yaml")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    print("netlist: checking the six devices against the architecture's bit cell table")
    assert lines["XMN1"][1:6] == ["N", "WWL", "VSS", "VSS", "sg13_hv_nmos"]
    assert lines["XMN2"][1:6] == ["BL", "RWL", "N", "VSS", "sg13_lv_nmos"]
    assert lines["XMN3"][1:6] == ["NB", "WWL", "VSS", "VSS", "sg13_hv_nmos"]
    assert lines["XMN4"][1:6] == ["BLb", "RWL", "NB", "VSS", "sg13_lv_nmos"]
    assert lines["XR1"][1:5] == ["PD", "N", "NWF1", "rsil"]
    assert lines["XR2"][1:5] == ["PDb", "NB", "NWF2", "rsil"]
    assert "w=80u" in lines["XMN1"] and "ng=8" in lines["XMN1"]
    assert ".subckt efuse_bitcell BL BLb PD PDb WWL RWL VSS" in text
    assert " m=" not in text


@pytest.mark.parametrize("old, new, words", [
    ("w_um: 80.0, l_um: 0.45, fingers: 8}\n    MN2", "w_um: 2.3, l_um: 0.45, fingers: 8}\n    MN2", "per finger is below the kit minimum"),
    ("MN2: {model: sg13_lv_nmos, w_um: 1.0, l_um: 0.13", "MN2: {model: sg13_lv_nmos, w_um: 1.0, l_um: 0.125", "l_um is below the kit minimum"),
    ("MN2: {model: sg13_lv_nmos", "MN2: {model: nokit_nmos", "is not a device of this kit"),
    ("MN4: {model: sg13_lv_nmos, w_um: 1.0", "MN4: {model: sg13_lv_nmos, w_um: one", "must be a finite number"),
    ("fingers: 1}\n    MN3", "fingers: 0}\n    MN3", "must be a whole number"),
    ("R2: {model: rsil, w_um: 0.5, l_um: 5.0}", "R2: {model: rsil, w_um: 0.5, l_um: 5.0, colour: red}", "unknown key 'colour'"),
    ("    R2: {model: rsil, w_um: 0.5, l_um: 5.0}\n", "", "has no size for R2"),
    ("R1: {model: rsil", "R1: {model: sg13_lv_nmos", "R1 is the link device, so its model must be rsil"),
    ("MN1: {model: sg13_hv_nmos", "MN1: {model: sg13_hv_pmos",
     "MN1 is the program device, so its model must be sg13_hv_nmos, not sg13_hv_pmos"),
    ("MN2: {model: sg13_lv_nmos", "MN2: {model: sg13_lv_pmos", "MN2 is the read device"),
    ("MN3: {model: sg13_hv_nmos, w_um: 80.0", "MN3: {model: sg13_hv_nmos, w_um: 96.0",
     "MN1 and MN3 must be equal in a symmetric cell (sg13_hv_nmos 80/0.45 um in 8 fingers against "
     "sg13_hv_nmos 96/0.45 um in 8 fingers)"),
    ("MN4: {model: sg13_lv_nmos, w_um: 1.0", "MN4: {model: sg13_lv_nmos, w_um: 2.0", "MN2 and MN4 must be equal"),
    ("MN2: {model: sg13_lv_nmos, w_um: 1.0", "MN2: {model: sg13_lv_nmos, w_um: .nan", "w_um must be a finite number"),
    ("R1: {model: rsil, w_um: 0.5, l_um: 5.0}", "R1: {model: rsil, w_um: 1.0, l_um: 5.0, fingers: 2}",
     "R1 is an rsil link, which has no fingers"),
    ("made_by: budget", "made_by: budget\nowner: nobody", "unknown key 'owner'"),
])
def test_bad_sizes_fail_with_file_and_reason(tmp_path, old, new, words):
    path = write(tmp_path, changed(old, new))
    print(f"netlist: expecting '{words}'")
    with pytest.raises(InputError) as error:
        netlist.cell("efuse_bitcell", path)
    assert str(path) in str(error.value) and words in str(error.value)


def test_width_just_at_kit_minimum_passes(tmp_path):
    path = write(tmp_path, changed("MN2: {model: sg13_lv_nmos, w_um: 1.0", "MN2: {model: sg13_lv_nmos, w_um: 0.15"))
    assert sizes.load(path)["efuse_bitcell"]["MN2"]["w_um"] == 0.15


@pytest.mark.parametrize("text", ["cells: [unclosed", "just words", ""])
def test_garbled_sizes_fail(tmp_path, text):
    path = write(tmp_path, text)
    with pytest.raises(InputError) as error:
        sizes.load(path)
    assert str(path) in str(error.value)


def test_missing_sizes_fail_and_write_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    assert main(["netlists", str(tmp_path / "nothing.sizes.yaml"), "--out", str(out)]) == 2
    assert "nothing.sizes.yaml: cannot be read" in capsys.readouterr().err
    assert not out.exists()


def test_bad_sizes_leave_no_netlist(tmp_path):
    out = tmp_path / "out"
    path = write(tmp_path, changed("MN2: {model: sg13_lv_nmos", "MN2: {model: nokit_nmos"))
    assert main(["netlists", str(path), "--out", str(out)]) == 2
    assert not (out / "efuse_bitcell.spice").exists()


def test_extra_cell_is_refused(tmp_path, capsys):
    out = tmp_path / "out"
    path = write(tmp_path, GOOD + "  efuse_spare:\n    MN1: {model: sg13_hv_nmos, w_um: 80.0, l_um: 0.45, fingers: 8}\n")
    assert main(["netlists", str(path), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    print(error.strip())
    assert f"{path}: cells.efuse_spare is not a registered cell" in error
    assert not out.exists()
