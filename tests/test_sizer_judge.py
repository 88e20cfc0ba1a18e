# Sizer worst corner and ranking tests

import math

import pytest

from khufusesizer.errors import InputError
from khufusesizer.sizer import judge
from khufusesizer.sizer.search import Result
from khufusesizer.spec import Row

CORNERS = ["tt", "slow", "fast"]


def row(name="rsense_normal", least=None, most=None):
    return Row(name=name, figure=f"read.{name}", min=least, max=most, unit=None, stretch=False,
               corners=tuple(CORNERS), samples=None, statistic=None)


# Worst corner
@pytest.mark.parametrize("values, corner", [({"tt": 1100.0, "slow": 1730.0, "fast": 780.0}, "slow"),
                                            ({"tt": 1730.0, "slow": 1100.0, "fast": 780.0}, "tt")],
                         ids=["largest_second", "largest_first"])
def test_upper_limit_takes_the_largest(values, corner):
    chosen = judge.worst(row(most=2000), values, CORNERS)
    print(f"values {values}: worst {chosen}")
    assert chosen == {"max": (corner, values[corner])}


@pytest.mark.parametrize("values, corner", [({"tt": 6.9, "slow": 7.9, "fast": 6.3}, "fast"),
                                            ({"tt": 6.3, "slow": 7.9, "fast": 6.9}, "tt")],
                         ids=["least_last", "least_first"])
def test_lower_limit_takes_the_least(values, corner):
    chosen = judge.worst(row("rsense_ratio", least=2.0), values, CORNERS)
    print(f"values {values}: worst {chosen}")
    assert chosen == {"min": (corner, values[corner])}


def test_row_with_both_limits_takes_each_end():
    chosen = judge.worst(row(least=1.0, most=3.0), {"tt": 2.0, "slow": 2.5, "fast": 1.5}, CORNERS)
    assert chosen == {"max": ("slow", 2.5), "min": ("fast", 1.5)}


def test_missing_corner_fails():
    with pytest.raises(InputError) as caught:
        judge.worst(row(most=2000), {"tt": 1100.0, "fast": 780.0}, CORNERS, "trial_0003")
    print(caught.value)
    assert str(caught.value) == "trial_0003: row rsense_normal has no figure read.rsense_normal at corner slow"


@pytest.mark.parametrize("value", ["1730 ohm", None, math.nan, True], ids=["text", "none", "nan", "boolean"])
def test_garbled_figure_fails(value):
    with pytest.raises(InputError) as caught:
        judge.worst(row(most=2000), {"tt": 1100.0, "slow": value, "fast": 780.0}, CORNERS, "trial_0003")
    print(caught.value)
    assert f"figure read.rsense_normal at corner slow is {value!r}, not a number" in str(caught.value)


# Limits and guard bands
@pytest.mark.parametrize("value, met, shortfall", [(2000.0, True, 1.0), (2000.2, False, 1.001),
                                                   (1800.0, True, 0.0), (1800.2, True, 0.001), (1900.0, True, 0.5)])
def test_upper_limit_and_its_band(value, met, shortfall):
    [found] = judge.judge(row(most=2000), {"tt": value, "slow": 1.0, "fast": 1.0}, CORNERS, 0.1)
    print(f"{value} ohm: met {found.met}, aim {found.aim:g}, shortfall {found.shortfall:.4g}")
    assert found.aim == pytest.approx(1800)
    assert found.met is met
    assert found.shortfall == pytest.approx(shortfall)


@pytest.mark.parametrize("value, met, shortfall", [(2.0, True, 1.0), (1.999, False, 1.005), (2.2, True, 0.0),
                                                   (2.1, True, 0.5), (2.3, True, 0.0)])
def test_lower_limit_and_its_band(value, met, shortfall):
    [found] = judge.judge(row("rsense_ratio", least=2.0), {"tt": 9.0, "slow": 9.0, "fast": value}, CORNERS, 0.1)
    print(f"ratio {value}: met {found.met}, aim {found.aim:g}, shortfall {found.shortfall:.4g}")
    assert found.corner == "fast"
    assert found.met is met
    assert found.shortfall == pytest.approx(shortfall)


@pytest.mark.parametrize("value, met, shortfall", [(0, True, 0.0), (1, False, 1.0), (3, False, 3.0)])
def test_row_without_band_counts_in_its_own_units(value, met, shortfall):
    [found] = judge.judge(row("pattern", most=0), {"tt": 0, "slow": value, "fast": 0}, CORNERS, 0.0)
    assert (found.met, found.shortfall) == (met, shortfall)


# Ranking
def ranked(*results):
    return [result.number for result in sorted(results, key=lambda result: (result.key, result.number))]


def result(number, met=True, shortfall=0.0, area=2500.0, current=150.0, error=None):
    value = 1900.0 if met else 2100.0
    judgement = judge.Judgement("rsense_normal", "read.rsense_normal_ohm", "max", 2000.0, 1800.0, "slow", value,
                                met, shortfall)
    return Result(number, "search", {}, judgements=[judgement], area_um2=area, current_ua=current, error=error)


@pytest.mark.parametrize("first, second, winner", [
    (result(1, met=False, shortfall=1.5, area=1000), result(2, met=True, shortfall=0.9, area=3000), 2),
    (result(1, shortfall=0.4, area=3000), result(2, shortfall=0.2, area=3500), 2),
    (result(1, shortfall=0.0, area=2600), result(2, shortfall=0.0, area=2500), 2),
    (result(1, area=2500, current=160), result(2, area=2500, current=150), 2),
    (result(1, error="ngspice failed"), result(2, met=False, shortfall=40), 2),
], ids=["limits_first", "shortfall_second", "area_third", "current_last", "failed_trial_last"])
def test_ranking_in_both_orders(first, second, winner):
    print(f"trial {first.number} key {first.key}, trial {second.number} key {second.key}")
    assert ranked(first, second)[0] == winner
    assert ranked(second, first)[0] == winner


def test_equal_points_keep_the_earlier_trial():
    assert ranked(result(2), result(1)) == [1, 2]


def test_binding_row_is_a_missed_limit_before_any_shortfall():
    missed = judge.Judgement("rsense_normal", "f", "max", 2000.0, 1800.0, "slow", 2010.0, False, 1.05, 200.0)
    short = judge.Judgement("read_link_current", "g", "max", 200.0, 180.0, "fast", 199.0, True, 0.95, 20.0)
    larger = judge.Judgement("sense_margin", "h", "max", 1.0, 0.9, "slow", 0.95, True, 0.5, 0.1)
    for order in ([missed, short, larger], [larger, short, missed]):
        assert judge.binding(order) is missed
    for order in ([short, larger], [larger, short]):
        assert judge.binding(order) is short


def test_binding_row_with_every_band_met_has_the_least_margin_in_its_band():
    close = judge.Judgement("rsense_normal", "f", "max", 2000.0, 1800.0, "slow", 1790.0, True, 0.0, 200.0)
    far = judge.Judgement("read_link_current", "g", "max", 200.0, 180.0, "fast", 120.0, True, 0.0, 20.0)
    unbanded = judge.Judgement("pattern", "h", "max", 0.0, 0.0, "tt", 0.0, True, 0.0, 0.0)
    for order in ([close, far, unbanded], [unbanded, far, close]):
        assert judge.binding(order) is close
