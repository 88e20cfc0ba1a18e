# Sizes and netlist tests

import os
import stat

import pytest

from copies import ROOT, SIZES
from khufusesizer import netlist, output
from khufusesizer.__main__ import main
from khufusesizer.errors import InputError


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


# File modes and whole writes
@pytest.mark.parametrize("umask, mode", [(0o022, 0o644), (0o077, 0o600)])
def test_netlists_take_the_usual_mode(tmp_path, umask, mode):
    previous = os.umask(umask)
    try:
        assert main(["netlists", str(SIZES), "--out", str(tmp_path / "out")]) == 0
    finally:
        os.umask(previous)
    written = stat.S_IMODE((tmp_path / "out" / "efuse_bitcell.spice").stat().st_mode)
    print(f"netlist: umask {umask:03o} gives mode {written:03o}")
    assert written == mode


def test_failed_write_leaves_no_file(tmp_path):
    (tmp_path / "blocker").write_text("a file\n")
    with pytest.raises(InputError) as caught:
        output.write_texts({tmp_path / "first.spice": "* first\n", tmp_path / "blocker" / "second.spice": "* second\n"})
    print(f"output: {caught.value}")
    assert "cannot be an output folder, because it is a file" in str(caught.value)
    assert sorted(entry.name for entry in tmp_path.iterdir()) == ["blocker"]
