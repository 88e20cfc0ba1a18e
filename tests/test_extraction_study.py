# Extraction study tests

import importlib.util
from pathlib import Path

import pytest

from khufusesizer import kit, spec
from khufusesizer.benches.runner import header
from khufusesizer.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extraction"
SCRIPT = ROOT / "studies" / "bitcell_extraction" / "run.py"

specification = importlib.util.spec_from_file_location("bitcell_extraction", SCRIPT)
study = importlib.util.module_from_spec(specification)
specification.loader.exec_module(study)


def row(schematic=100.0, hand=100.0, extracted=120.0):
    return {"link": "r1", "corner": "typ", "temperature": 25,
            "hand": hand, "schematic": schematic, "extracted": extracted}


# Series resistor finder
@pytest.mark.parametrize("name", ["small_cell", "small_cell_swapped"])
def test_series_on_small_cell(name):
    netlist = study.read_netlist(CASES / f"{name}.spice")
    link = study.find_link(netlist, "PD")
    print(f"{name}: link {link.instance.name}, {link.near} to {link.far}, drains {link.drains}")
    assert link.instance.name == "X1"
    assert (link.near, link.far) == ("pd__t0", "n__t0")
    assert sorted(link.drains) == [("X2", "n__t1"), ("X3", "n__t2")]

    found = study.link_series(netlist, link)
    assert found["pd_side"] == pytest.approx(20.0)
    assert found["n_side"] == pytest.approx(17.0)
    assert found["n_farthest"] == pytest.approx(21.0)
    assert found["return"] == pytest.approx(2.0)

    on_path = sorted(resistor.name for resistor, fraction in found["pd_carried"] + found["n_carried"]
                     if fraction > study.PATH_FRACTION)
    assert on_path == ["Rw0", "Rw1", "Rw2", "Rw3", "Rw4"]


def test_link_with_no_wiring():
    netlist = study.read_netlist(CASES / "small_cell.spice")
    link = study.find_link(netlist, "PDb")
    found = study.link_series(netlist, link)
    print(f"PDb: {found['pd_side']} and {found['n_side']} ohm")
    assert link.instance.name == "X5"
    assert found["pd_side"] == pytest.approx(0.0)
    assert found["n_side"] == pytest.approx(0.0)


def test_schematic_link():
    netlist = study.read_netlist(ROOT / "netlists" / "efuse_bitcell.spice")
    link = study.find_link(netlist, "PD")
    print(f"schematic link {link.instance.name} {link.instance.parameters}")
    assert link.instance.name == "XR1"
    assert link.far == "n"
    assert link.drains == [("XMN1", "n")]


# Cell and kit figures
def test_cell_figures():
    print(f"{study.CELL}: links on {study.LINK_PORTS}, {study.LINK_MODEL} and {study.PROGRAM_MODEL} "
          f"to {study.RETURN_PORT}")
    assert study.CELL == "efuse_bitcell"
    assert study.LINK_PORTS == ("PD", "PDb")
    assert (study.LINK_MODEL, study.PROGRAM_MODEL, study.RETURN_PORT) == ("rsil", "sg13_hv_nmos", "VSS")


def test_hand_calculation():
    link = kit.load().link
    at_tnom = study.hand_ohms(link, "typ", 0.5e-6, 5e-6, study.TNOM)
    at_25 = study.hand_ohms(link, "typ", 0.5e-6, 5e-6, 25)
    print(f"typ: {at_tnom:.3f} ohm at {study.TNOM} C, {at_25:.3f} ohm at 25 C")
    assert at_tnom == pytest.approx(7 * 5 / 0.51 + 18, abs=1e-9)
    assert at_tnom == pytest.approx(86.63, abs=0.01)
    assert at_25 == pytest.approx(86.63 * (1 - 2 * 3100e-6 + 4 * 0.3e-6), abs=0.01)
    assert study.hand_ohms(link, "wcs", 0.5e-6, 5e-6, study.TNOM) == pytest.approx(7.98 * 5 / 0.51 + 18, abs=1e-9)


# Points of the study
@pytest.mark.parametrize("res, temperature, libraries", [
    ("bcs", -40, [".lib cornerMOSlv.lib mos_tt", ".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_bcs"]),
    ("typ", 25, [".lib cornerMOSlv.lib mos_tt", ".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ"]),
])
def test_point_header(res, temperature, libraries):
    point = study.corner(spec.load(study.SPEC), res, temperature)
    text = header(point, "point")
    print(f"{point.name}: {[line for line in text.splitlines() if line.startswith('.')]}")
    assert point.name == study.point_name(res, temperature)
    assert [line for line in text.splitlines() if line.startswith(".lib")] == libraries
    assert f".temp {temperature}\n" in text


# Limits
@pytest.mark.parametrize("extracted, failures", [(49.9, 1), (50.0, 0), (200.0, 0), (200.1, 1)])
def test_intact_range(extracted, failures):
    found = study.judge([row(extracted=extracted)])
    print(f"{extracted} ohm: {found}")
    assert len(found) == failures
    assert all("outside 50 to 200 ohm" in failure for failure in found)


@pytest.mark.parametrize("schematic, failures", [(105.1, 1), (105.0, 0), (94.9, 1), (95.0, 0)])
def test_hand_tolerance(schematic, failures):
    found = study.judge([row(schematic=schematic)])
    print(f"schematic {schematic} against hand 100: {found}")
    assert len(found) == failures
    assert all("differs from the hand calculation" in failure for failure in found)


def test_missing_figure_fails():
    found = study.judge([row(extracted=None)])
    print(f"no extracted figure: {found}")
    assert found and "missing" in found[0]


@pytest.mark.parametrize("values", [(85.0, 140.0), (140.0, 85.0)])
def test_extremes_in_both_orders(values):
    rows = [row(extracted=value) for value in values]
    print(f"extremes of {values}")
    assert study.extremes(rows, "extracted") == (85.0, 140.0)


# Bad input
@pytest.mark.parametrize("name, words", [
    ("garbled", "line 11: resistor Rw1 value 'eight' is not a number"),
    ("truncated", "subcircuit efuse_bitcell has no .ends"),
    ("absent", "file not found"),
])
def test_bad_netlist(name, words):
    path = CASES / f"{name}.spice"
    with pytest.raises(InputError) as caught:
        study.read_netlist(path)
    print(caught.value)
    assert str(path) in str(caught.value)
    assert words in str(caught.value)


@pytest.mark.parametrize("name", ["garbled", "absent"])
def test_bad_netlist_exits_nonzero(name, capsys):
    path = CASES / f"{name}.spice"
    code = study.main(["--extracted", str(path), "--schematic", str(ROOT / "netlists" / "efuse_bitcell.spice")])
    error = capsys.readouterr().err
    print(error)
    assert code != 0
    assert str(path) in error


# Bit-line wire capacitance
def test_wire_capacitance_of_small_cell():
    path = CASES / "small_cell.spice"
    print(f"small cell: PD wire {study.wire_capacitance(path, 'PD') * 1e15:.3f} fF")
    assert study.wire_capacitance(path, "PD") == pytest.approx(1e-16)
    assert study.wire_capacitance(path, "BL") == 0


@pytest.mark.parametrize("femto, failures", [(3.19, 0), (3.19 * 1.0199, 0), (3.19 * 1.021, 1), (3.19 * 0.979, 1)])
def test_wire_tolerance(femto, failures):
    found = study.judge_wire({"BL": femto * 1e-15}, expected=3.19)
    print(f"{femto:.4f} fF: {found}")
    assert len(found) == failures
