# Net capacitance tests

from pathlib import Path

import pytest

from khufusesizer import capacitance
from khufusesizer.errors import InputError

CASES = Path(__file__).resolve().parent / "cases" / "capacitance"


def agreement(case):
    return {figure.figure: figure for figure in capacitance.agreement(CASES / f"{case}.spice", "BL", "BLb", "TAIL")}


def show(case, figures):
    for figure in figures.values():
        print(f"{case}: {figure.figure} {figure.first * 1e15:.4f} and {figure.second * 1e15:.4f} fF, "
              f"spread {100 * figure.spread:.3f}%, {'holds' if figure.holds else 'fails'}")


def test_balanced_lines_agree():
    figures = agreement("balanced")
    show("balanced", figures)
    assert figures["total"].first == pytest.approx(1.95e-15)
    assert figures["total"].second == pytest.approx(1.95e-15)
    assert figures["to TAIL"].first == pytest.approx(0.15e-15)
    assert figures["to TAIL"].spread == 0
    assert all(figure.holds for figure in figures.values())


# Each figure just past 2% with either line the larger, and just inside
@pytest.mark.parametrize("case, figure, holds, spread", [
    ("total_bl_past", "total", False, 0.0399 / 1.9899),
    ("total_blb_past", "total", False, 0.0399 / 1.9899),
    ("total_within", "total", True, 0.0395 / 1.9895),
    ("tail_bl_past", "to TAIL", False, 0.0031 / 0.1531),
    ("tail_blb_past", "to TAIL", False, 0.0031 / 0.1531),
    ("tail_within", "to TAIL", True, 0.003 / 0.153),
])
def test_spread_against_two_percent(case, figure, holds, spread):
    figures = agreement(case)
    show(case, figures)
    assert figures[figure].spread == pytest.approx(spread)
    assert figures[figure].holds is holds
    assert all(other.holds for name, other in figures.items() if name != figure)


def test_self_capacitance_is_left_out():
    found = capacitance.capacitors(CASES / "balanced.spice")
    assert ("bl", "bl", pytest.approx(1e-15)) in found
    assert capacitance.total(found, "bl") == pytest.approx(1.95e-15)


@pytest.mark.parametrize("first, second, spread", [(1.0, 0.0, 1.0), (0.0, 1.0, 1.0), (0.0, 0.0, 0.0), (2.0, 1.0, 0.5)])
def test_spread_of_two_figures(first, second, spread):
    assert capacitance.spread(first, second) == spread


@pytest.mark.parametrize("case, words", [
    ("no_tail", "has no capacitor on net TAIL"),
    ("garbled_value", "line 9: capacitor Cw3 has the value '1.5e-16x', which is not a number"),
    ("garbled_short", "line 9: capacitor Cw3 needs two nets and a value"),
    ("absent", "the extracted netlist is missing"),
])
def test_bad_netlist_is_refused(case, words):
    path = CASES / f"{case}.spice"
    with pytest.raises(InputError) as caught:
        capacitance.agreement(path, "BL", "BLb", "TAIL")
    print(f"{case}: {caught.value}")
    assert str(caught.value) == f"{path}: {words}"


def test_lines_without_the_shared_net_are_refused(tmp_path):
    path = tmp_path / "apart.spice"
    path.write_text((CASES / "balanced.spice").read_text().replace("BL tail", "BL VDD").replace("BLb tail", "BLb VDD"))
    with pytest.raises(InputError) as caught:
        capacitance.agreement(path, "BL", "BLb", "TAIL")
    assert str(caught.value) == f"{path}: has no capacitor between TAIL and either BL or BLb"
