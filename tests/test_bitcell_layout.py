# Bit cell layout tests

import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from khufusesizer import nwell

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizing" / "efuse_otp_4x8.sizes.yaml"
PORTS = {"BL", "BLb", "PD", "PDb", "WWL", "RWL", "VSS"}


def draw(sizes, gds):
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout")
    return subprocess.run(["klayout", "-zz", "-rd", f"sizes={sizes}", "-rd", f"gds={gds}",
                           "-r", str(ROOT / "layout" / "efuse_bitcell.py")],
                          capture_output=True, text=True, env=environment, timeout=300)


@pytest.fixture(scope="module")
def bitcell(tmp_path_factory):
    gds = tmp_path_factory.mktemp("bitcell") / "efuse_bitcell.gds"
    print("layout: drawing efuse_bitcell from the 4x8 sizes")
    result = draw(SIZES, gds)
    assert result.returncode == 0, result.stderr
    return gds


def test_ports_labelled_on_metal_in_top_cell(bitcell):
    layout = db.Layout()
    layout.read(str(bitcell))
    top = layout.top_cell()
    assert top.name == "efuse_bitcell"
    labels = {}
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if info.datatype != 25:
            continue
        for shape in top.shapes(layer).each():
            if shape.is_text():
                labels[shape.text_string] = info.layer
    print(f"layout: labels {sorted(labels)}")
    assert set(labels) == PORTS
    assert labels["PD"] == labels["BL"] == 30 and labels["WWL"] == labels["RWL"] == 10 and labels["VSS"] == 8


def test_nwell_check_passes_on_bitcell(bitcell, capsys):
    assert nwell.main([str(bitcell)]) == 0
    assert "nwell: PASS (2 links)" in capsys.readouterr().out


def test_asymmetric_sizes_fail_and_leave_no_gds(tmp_path):
    sizes = tmp_path / "lopsided.sizes.yaml"
    sizes.write_text(SIZES.read_text().replace("MN3: {model: sg13_hv_nmos, w_um: 80.0", "MN3: {model: sg13_hv_nmos, w_um: 60.0"))
    gds = tmp_path / "out" / "efuse_bitcell.gds"
    result = draw(sizes, gds)
    print(f"layout: {result.stderr.strip()}")
    assert result.returncode == 2
    assert "lopsided.sizes.yaml: MN1 and MN3 must be equal" in result.stderr
    assert not gds.exists() and not gds.parent.exists()


def test_missing_sizes_fail(tmp_path):
    result = draw(tmp_path / "missing.sizes.yaml", tmp_path / "efuse_bitcell.gds")
    assert result.returncode == 2 and "missing.sizes.yaml: cannot be read" in result.stderr
