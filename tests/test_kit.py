# Kit data tests

import json
import shutil

import pytest

from khufusesizer import kit
from khufusesizer.errors import InputError

KIT = kit.load()
TECH = KIT.folder / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
PCELL_TECH = KIT.folder / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"


def second_map():
    """Metal layers of the kit's stream map, a file the kit module does not read."""
    layers = {}
    for line in TECH.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and not line.startswith("#") and fields[2].isdigit():
            name, kinds, layer, datatype = fields
            if name.startswith("Metal") and kinds.startswith("NET"):
                layers[f"{name}.drawing"] = (int(layer), int(datatype))
            elif name.startswith("Metal") and kinds == "PIN,LEFPIN":
                layers[f"{name}.pin"] = (int(layer), int(datatype))
            elif name == "NAME" and kinds.startswith("Metal"):
                layers[f"{kinds.split('/')[0]}.text"] = (int(layer), int(datatype))
    return layers


def fake_kit(tmp_path, damage=None):
    """A copy of the kit's three files under a made-up PDK_ROOT, one of them damaged."""
    folder = tmp_path / "kits" / "ihp-sg13g2"
    for relative in (kit.LAYER_FILE, kit.RULE_FILE, kit.DEVICE_FILE):
        target = folder / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(KIT.folder / relative, target)
    if damage:
        relative, text = damage
        if text is None:
            (folder / relative).unlink()
        else:
            (folder / relative).write_text(text)
    return tmp_path / "kits"


# Values against a second kit file
def test_metal_layers_match_the_stream_map():
    expected = second_map()
    print(f"kit: comparing {len(expected)} metal layers with the stream map")
    assert len(expected) >= 15
    for name, value in expected.items():
        assert KIT.layer(name) == value, name


def test_rules_and_limits_agree_across_files():
    pcell = json.loads(PCELL_TECH.read_text())["techParams"]
    print(f"kit: grid {KIT.grid} um, Rsil.a {KIT.rule('Rsil.a')} um")
    assert KIT.grid == pcell["grid"]
    assert KIT.rule("Rsil.a") == pcell["Rsil_a"] == KIT.minimum("rsil")[0]
    assert KIT.rule("Gat.a") == KIT.minimum("sg13_lv_nmos")[1] == KIT.minimum("sg13_lv_pmos")[1]
    assert KIT.rule("Gat.a3") == KIT.minimum("sg13_hv_nmos")[1]
    assert KIT.rule("Gat.a4") == KIT.minimum("sg13_hv_pmos")[1]
    assert KIT.rule("V2.a") == KIT.rule("Vn.a")
    assert KIT.minimum("sg13_hv_nmos")[1] == 0.45


def test_link_model_agrees_with_pcell_values():
    pcell = json.loads(PCELL_TECH.read_text())["techParams"]
    link = KIT.link
    print(f"kit: rsil sheet {link.sheet} ohm/sq, head {link.head_spec} ohm m")
    assert link.sheet["typ"] == kit.spice_number(str(pcell["rsil_rspec"]))
    assert link.sheet["bcs"] < link.sheet["typ"] < link.sheet["wcs"]
    assert link.head_spec == kit.spice_number(str(pcell["rsil_rzspec"]))
    assert (link.tc1, link.tc2) == (kit.spice_number(str(pcell["rsil_tc1"])), kit.spice_number(str(pcell["rsil_tc2"])))
    assert link.width_offset == pytest.approx(0.01e-6)


@pytest.mark.parametrize("text, value", [("4.5e-6", 4.5e-6), ("0.45u", 0.45e-6), ("2k", 2000.0),
                                         ("1meg", 1e6), ("-3m", -3e-3), (".5", 0.5)])
def test_spice_numbers(text, value):
    assert kit.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1.2.3", "4x", "nan"])
def test_garbled_spice_numbers(text):
    with pytest.raises(ValueError):
        kit.spice_number(text)


# Names the kit does not have
@pytest.mark.parametrize("call, words", [
    (lambda: KIT.layer("Metal9"), "names no layer Metal9.drawing"),
    (lambda: KIT.rule("Rsil.z"), "has no rule Rsil.z"),
    (lambda: KIT.minimum("nokit_nmos"), "has no device nokit_nmos"),
])
def test_unknown_names_are_refused(call, words):
    with pytest.raises(InputError) as caught:
        call()
    print(f"kit: {caught.value}")
    assert words in str(caught.value)


# Kits that cannot be used
def test_nokit_is_refused():
    with pytest.raises(InputError) as caught:
        kit.load("nokit")
    print(f"kit: {caught.value}")
    assert str(caught.value) == f"{kit.root() / 'nokit'}: is no folder, so kit 'nokit' is not installed on this machine"


def test_unsupported_kit_is_refused(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(InputError) as caught:
        kit.load("nokit")
    assert "holds kit 'nokit', which is not supported (only ihp-sg13g2)" in str(caught.value)


@pytest.mark.parametrize("value", [None, ""])
def test_missing_pdk_root_is_refused(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(InputError) as caught:
        kit.load()
    assert str(caught.value).startswith("PDK_ROOT: is not set")


def test_copied_kit_files_load(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    copy = kit.load()
    assert copy.folder != KIT.folder
    assert copy.layer("NWell") == KIT.layer("NWell") and copy.rule("V1.b") == KIT.rule("V1.b")


@pytest.mark.parametrize("damage, words", [
    ((kit.LAYER_FILE, None), "the kit's layer properties is missing"),
    ((kit.LAYER_FILE, "<layer-properties"), "is not a layer properties file"),
    ((kit.LAYER_FILE, "<layer-properties></layer-properties>"), "lists no layers"),
    ((kit.RULE_FILE, "{\"drc_rules\": "), "is not valid JSON"),
    ((kit.RULE_FILE, "{\"rules\": {}}"), "has no 'drc_rules' table"),
    ((kit.DEVICE_FILE, "{\"techParams\": {\"nmos_minW\": \"wide\"}}"), "nmos_minW 'wide' is not a number"),
], ids=["layers_missing", "layers_garbled", "layers_empty", "rules_garbled", "rules_table", "device_value"])
def test_damaged_kit_files_are_refused(tmp_path, monkeypatch, damage, words):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, damage)))
    with pytest.raises(InputError) as caught:
        kit.load()
    print(f"kit: {caught.value}")
    assert str(tmp_path / "kits" / "ihp-sg13g2" / damage[0]) in str(caught.value)
    assert words in str(caught.value)


def test_missing_model_files_are_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    with pytest.raises(InputError) as caught:
        kit.load().link
    assert "cornerRES.lib: the kit's resistor corners is missing" in str(caught.value)
    with pytest.raises(InputError) as caught:
        kit.load().spiceinit
    assert ".spiceinit: the kit's ngspice start-up file is missing" in str(caught.value)
