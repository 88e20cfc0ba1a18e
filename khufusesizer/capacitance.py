# Net capacitance of an extracted netlist

from dataclasses import dataclass

from .benches.netlists import statements
from .benches.runner import BenchError
from .errors import InputError
from .kit import spice_number
from .output import read_text

# Two nets agree when the smaller figure lies within this fraction of the larger
TOLERANCE = 0.02


@dataclass(frozen=True)
class Agreement:
    """One figure of two nets, in F, and how far apart the two lie, as a fraction of the larger."""

    figure: str
    first: float
    second: float
    spread: float
    tolerance: float

    @property
    def holds(self):
        return self.spread <= self.tolerance


def capacitors(path):
    """[(net, net, F)] of every capacitor in a SPICE netlist, net names in lower case."""
    text = read_text(path, "extracted netlist")
    try:
        lines = statements(text)
    except BenchError as error:
        raise InputError(path, error.reason) from None
    found = []
    for number, line in lines:
        fields = line.split()
        if not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise InputError(path, f"line {number}: capacitor {fields[0]} needs two nets and a value")
        try:
            value = spice_number(fields[3])
        except ValueError:
            raise InputError(path, f"line {number}: capacitor {fields[0]} has the value '{fields[3]}', "
                                   "which is not a number") from None
        if value < 0:
            raise InputError(path, f"line {number}: capacitor {fields[0]} has a negative value {fields[3]}")
        found.append((fields[1].lower(), fields[2].lower(), value))
    return found


def total(found, net):
    """Sum of every capacitor from a net to any other net, F."""
    net = net.lower()
    return sum(value for first, second, value in found if (first == net) != (second == net))


def coupling(found, net, other):
    """Sum of every capacitor between two nets, F."""
    pair = {net.lower(), other.lower()}
    return sum(value for first, second, value in found if {first, second} == pair and len(pair) == 2)


def spread(first, second):
    """How far apart two figures lie, as a fraction of the larger; 0 when both are 0."""
    larger = max(abs(first), abs(second))
    return abs(first - second) / larger if larger else 0.0


def agreement(path, first, second, shared, tolerance=TOLERANCE):
    """Compare two nets of a netlist: their total capacitance and their couplings to a shared net."""
    found = capacitors(path)
    nets = {net for pair in found for net in pair[:2]}
    for net in (first, second, shared):
        if net.lower() not in nets:
            raise InputError(path, f"has no capacitor on net {net}")
    couplings = (coupling(found, first, shared), coupling(found, second, shared))
    if not any(couplings):
        raise InputError(path, f"has no capacitor between {shared} and either {first} or {second}")
    totals = (total(found, first), total(found, second))
    return [Agreement("total", *totals, spread(*totals), tolerance),
            Agreement(f"to {shared}", *couplings, spread(*couplings), tolerance)]
