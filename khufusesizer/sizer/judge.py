# Worst corner, guard bands and ranking

import math
from dataclasses import dataclass

from ..errors import InputError


@dataclass(frozen=True)
class Judgement:
    """One limit of a row at its worst corner: the figure there, whether the limit holds, and the shortfall.

    The shortfall is how far the figure lies short of the guard band's aim, over the band's width, and 0 where
    the aim is met. A row without a band (a guard band of 0, or a limit of 0) has a shortfall in the figure's own
    units, and only where its limit is missed.
    """

    row: str
    figure: str
    side: str
    limit: float
    aim: float
    corner: str
    value: float
    met: bool
    shortfall: float
    band: float = 0.0

    @property
    def band_met(self):
        return self.shortfall == 0


def corners_of(row, specification):
    return list(row.corners) if row.corners is not None else [corner.name for corner in specification.corners]


def checked(row, values, corners, source):
    """The row's figure at each of its corners, refused when a corner is missing or a value is no number."""
    found = {}
    for corner in corners:
        if corner not in values:
            raise InputError(source, f"row {row.name} has no figure {row.figure} at corner {corner}")
        value = values[corner]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise InputError(source, f"row {row.name}: figure {row.figure} at corner {corner} is {value!r}, "
                                     "not a number")
        found[corner] = float(value)
    return found


def worst(row, values, corners, source="sizer"):
    """(corner, value) of each limit of a row: the largest value for a maximum, the least for a minimum.

    The first corner in the row's order wins a tie.
    """
    found = checked(row, values, corners, source)
    chosen = {}
    if row.max is not None:
        corner = max(corners, key=lambda name: found[name])
        chosen["max"] = (corner, found[corner])
    if row.min is not None:
        corner = min(corners, key=lambda name: found[name])
        chosen["min"] = (corner, found[corner])
    return chosen


def judge(row, values, corners, fraction, source="sizer"):
    """The judgements of a row's limits at their worst corners, with the guard band fraction given."""
    judgements = []
    for side, (corner, value) in worst(row, values, corners, source).items():
        limit = row.max if side == "max" else row.min
        band = fraction * abs(limit)
        aim = limit - band if side == "max" else limit + band
        over = value - limit if side == "max" else limit - value
        short = value - aim if side == "max" else aim - value
        if band > 0:
            shortfall = max(0.0, short / band)
        else:
            shortfall = max(0.0, over)
        judgements.append(Judgement(row.name, row.figure, side, limit, aim, corner, value, over <= 0, shortfall,
                                    band))
    return judgements


def key(judgements, objectives):
    """Ranking key of a point, least first: every limit met, then the worst shortfall, then each objective."""
    met = all(judgement.met for judgement in judgements)
    shortfall = max((judgement.shortfall for judgement in judgements), default=0.0)
    return (0 if met else 1, shortfall, *objectives)


def binding(judgements):
    """The judgement that binds a point: a missed limit, then the worst shortfall, then the least margin in bands.

    Rows without a guard band bind only where they miss their limit.
    """
    def order(judgement):
        margin = judgement.aim - judgement.value if judgement.side == "max" else judgement.value - judgement.aim
        relative = margin / judgement.band if judgement.band > 0 else float("inf")
        return (judgement.met, -judgement.shortfall, relative)
    return min(judgements, key=order) if judgements else None
