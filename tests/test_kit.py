# Kit data tests

import json
import shutil
from pathlib import Path

import pytest

from khufusesizer import kit
from khufusesizer.errors import InputError

STREAM_MAP = Path("libs.tech") / "klayout" / "tech" / "sg13g2.map"
PCELL_TECH = Path("libs.tech") / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"


def second_map(installed):
    """Metal layers of the kit's stream map, a file the kit module does not read."""
    layers = {}
    for line in (installed.folder / STREAM_MAP).read_text().splitlines():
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


def fake_kit(installed, tmp_path, damage=None):
    """A copy of the kit's three files under a made-up PDK_ROOT, one of them damaged."""
    folder = tmp_path / "kits" / "ihp-sg13g2"
    for relative in (kit.LAYER_FILE, kit.RULE_FILE, kit.DEVICE_FILE):
        target = folder / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(installed.folder / relative, target)
    if damage:
        relative, text = damage
        if text is None:
            (folder / relative).unlink()
        else:
            (folder / relative).write_text(text)
    return tmp_path / "kits"


# Values against a second kit file
def test_metal_layers_match_the_stream_map(installed_kit):
    expected = second_map(installed_kit)
    print(f"kit: comparing {len(expected)} metal layers with the stream map")
    assert len(expected) >= 15
    for name, value in expected.items():
        assert installed_kit.layer(name) == value, name


def test_rules_and_limits_agree_across_files(installed_kit):
    pcell = json.loads((installed_kit.folder / PCELL_TECH).read_text())["techParams"]
    print(f"kit: grid {installed_kit.grid} um, Rsil.a {installed_kit.rule('Rsil.a')} um")
    assert installed_kit.grid == pcell["grid"]
    assert installed_kit.rule("Rsil.a") == pcell["Rsil_a"] == installed_kit.minimum("rsil")[0]
    assert installed_kit.rule("Gat.a") == installed_kit.minimum("sg13_lv_nmos")[1] \
        == installed_kit.minimum("sg13_lv_pmos")[1]
    assert installed_kit.rule("Gat.a3") == installed_kit.minimum("sg13_hv_nmos")[1]
    assert installed_kit.rule("Gat.a4") == installed_kit.minimum("sg13_hv_pmos")[1]
    assert installed_kit.rule("V2.a") == installed_kit.rule("Vn.a")
    assert installed_kit.minimum("sg13_hv_nmos")[1] == 0.45


def test_link_model_agrees_with_pcell_values(installed_kit):
    pcell = json.loads((installed_kit.folder / PCELL_TECH).read_text())["techParams"]
    link = installed_kit.link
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
    (lambda installed: installed.layer("Metal9"), "names no layer Metal9.drawing"),
    (lambda installed: installed.rule("Rsil.z"), "has no rule Rsil.z"),
    (lambda installed: installed.minimum("nokit_nmos"), "has no device nokit_nmos"),
])
def test_unknown_names_are_refused(installed_kit, call, words):
    with pytest.raises(InputError) as caught:
        call(installed_kit)
    print(f"kit: {caught.value}")
    assert words in str(caught.value)


# Kits that cannot be used
def test_nokit_is_refused(pdk_root):
    with pytest.raises(InputError) as caught:
        kit.load("nokit")
    print(f"kit: {caught.value}")
    assert str(caught.value) == f"{pdk_root / 'nokit'}: is no folder, so kit 'nokit' is not installed on this machine"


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


def test_copied_kit_files_load(installed_kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(installed_kit, tmp_path)))
    copy = kit.load()
    assert copy.folder != installed_kit.folder
    assert copy.layer("NWell") == installed_kit.layer("NWell") and copy.rule("V1.b") == installed_kit.rule("V1.b")


@pytest.mark.parametrize("damage, words", [
    ((kit.LAYER_FILE, None), "the kit's layer properties is missing"),
    ((kit.LAYER_FILE, "<layer-properties"), "is not a layer properties file"),
    ((kit.LAYER_FILE, "<layer-properties></layer-properties>"), "lists no layers"),
    ((kit.RULE_FILE, "{\"drc_rules\": "), "is not valid JSON"),
    ((kit.RULE_FILE, "{\"rules\": {}}"), "has no 'drc_rules' table"),
    ((kit.DEVICE_FILE, "{\"techParams\": {\"nmos_minW\": \"wide\"}}"), "nmos_minW 'wide' is not a number"),
], ids=["layers_missing", "layers_garbled", "layers_empty", "rules_garbled", "rules_table", "device_value"])
def test_damaged_kit_files_are_refused(installed_kit, tmp_path, monkeypatch, damage, words):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(installed_kit, tmp_path, damage)))
    with pytest.raises(InputError) as caught:
        kit.load()
    print(f"kit: {caught.value}")
    assert str(tmp_path / "kits" / "ihp-sg13g2" / damage[0]) in str(caught.value)
    assert words in str(caught.value)


def test_missing_model_files_are_refused(installed_kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(installed_kit, tmp_path)))
    with pytest.raises(InputError) as caught:
        kit.load().link
    assert "cornerRES.lib: the kit's resistor corners is missing" in str(caught.value)
    with pytest.raises(InputError) as caught:
        kit.load().spiceinit
    assert ".spiceinit: the kit's ngspice start-up file is missing" in str(caught.value)


# Operating conditions of the cell libraries
def liberty(folder, name, temperature, voltage, io=None):
    """A Liberty header with the three lines the kit module reads."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"library ({name}) {{", f"  nom_temperature : {temperature};", f"  nom_voltage : {voltage};"]
    if io is not None:
        lines.append(f"  voltage_map (iovdd, {io});")
    (folder / f"{name}.lib").write_text("\n".join(lines + ["}"]) + "\n")


def test_operating_conditions_match_the_library_names(installed_kit):
    found = installed_kit.operating
    print(f"kit: {found}")

    # Read the corners a second way, from the file names such as sg13g2_stdcell_typ_1p20V_25C
    names = [path.stem for path in (installed_kit.folder / kit.CORE_LIBERTY).glob("*.lib")]
    corners = [name.split("_")[-2:] for name in names]
    temperatures = [float(temperature[:-1].replace("m", "-")) for _, temperature in corners]
    nominal = sorted(float(voltage[:-1].replace("p", ".")) for voltage, temperature in corners if temperature == "25C")
    assert found.core_nominal == tuple(nominal) == (1.2, 1.5)
    assert found.temperature == (min(temperatures), max(temperatures)) == (-40, 125)
    assert found.io_nominal == (3.3,)


@pytest.mark.parametrize("order", ["cold_first", "hot_first"])
def test_temperature_span_in_either_order(tmp_path, order):
    core, io = tmp_path / "core", tmp_path / "io"
    temperatures = [-40, 150] if order == "cold_first" else [150, -40]
    liberty(core, "a", temperatures[0], 1.1)
    liberty(core, "b", 25, 1.3)
    liberty(core, "c", temperatures[1], 1.0)
    liberty(core, "d", 25, 1.2)
    liberty(io, "e", 25, 1.2, io=2.5)
    found = kit._operating(core, io)
    print(f"kit: {order} gives {found}")
    assert found.temperature == (-40, 150)
    assert found.core_nominal == (1.2, 1.3)
    assert found.io_nominal == (2.5,)


@pytest.mark.parametrize("damage, words", [
    ("no_files", "holds no Liberty files of the kit's standard-cell"),
    ("no_voltage", "states no nom_voltage"),
    ("garbled_temperature", "nom_temperature 'warm' is not a number"),
    ("no_nominal_io", "holds no IO cell library at 25 C"),
])
def test_damaged_libraries_are_refused(tmp_path, damage, words):
    core, io = tmp_path / "core", tmp_path / "io"
    if damage != "no_files":
        liberty(core, "typ", 25, 1.2)
    liberty(io, "typ", 125 if damage == "no_nominal_io" else 25, 1.2, io=3.3)
    if damage == "no_voltage":
        (core / "typ.lib").write_text("library (typ) {\n  nom_temperature : 25;\n}\n")
    if damage == "garbled_temperature":
        liberty(core, "odd", "warm", 1.2)
    with pytest.raises(InputError) as caught:
        kit._operating(core, io)
    print(f"kit: {caught.value}")
    assert words in str(caught.value)


# Device maxima and the grid
def test_maxima_and_grid(installed_kit):
    pcell = json.loads((installed_kit.folder / PCELL_TECH).read_text())["techParams"]
    print(f"kit: nmosHV max {installed_kit.maximum('sg13_hv_nmos')} um, rsil max {installed_kit.maximum('rsil')} um")
    assert installed_kit.maximum("sg13_hv_nmos") == (kit.spice_number(str(pcell["nmosHV_maxW"])) * 1e6,
                                                     kit.spice_number(str(pcell["nmosHV_maxL"])) * 1e6)
    assert installed_kit.maximum("rsil") == (1000, 1000)
    assert installed_kit.on_grid(0.45) and installed_kit.on_grid(80.01) and installed_kit.on_grid(1000)
    assert not installed_kit.on_grid(1.0013) and not installed_kit.on_grid(80 / 3) and not installed_kit.on_grid(0.4525)


# Contact resistance of Magic's extraction rules
def test_contacts_of_the_default_variant(installed_kit):
    contacts = installed_kit.contacts
    print(f"kit: Magic contacts {contacts}")
    assert contacts["pc"] == 15.0 and contacts["via1"] == 9.0


@pytest.mark.parametrize("first, second", [("()", "(hrhc)"), ("(hrhc)", "()")])
def test_contacts_take_only_the_default_variant(tmp_path, first, second):
    values = {"()": 15000, "(hrhc)": 20000}
    path = tmp_path / "extract.tech"
    path.write_text(f"extract\nvariants {first}\n contact pc {values[first]}\n"
                    f"variants {second}\n contact pc {values[second]}\nend\n")
    assert kit._contacts(path) == {"pc": 15.0}


@pytest.mark.parametrize("text, words", [
    (None, "the kit's Magic extraction rules is missing"),
    ("variants ()\n contact pc 15k\n", "line 2: contact pc value '15k' is not a number"),
    ("variants ()\n contact pc\n", "line 2: contact line has no value"),
    ("variants (lvs)\n contact pc 15000\n", "gives no contact resistance for the default variant"),
], ids=["missing", "garbled", "no_value", "no_default"])
def test_bad_contacts_are_refused(tmp_path, text, words):
    path = tmp_path / "extract.tech"
    if text is not None:
        path.write_text(text)
    with pytest.raises(InputError) as caught:
        kit._contacts(path)
    print(f"kit: {caught.value}")
    assert str(caught.value) == f"{path}: {words}"
