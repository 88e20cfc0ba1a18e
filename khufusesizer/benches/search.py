# Searches in ngspice control language

from .runner import BenchError, number

RESULT = "result "

# Where a search's answer lies against its range
INSIDE, BELOW, ABOVE = 0, -1, 1


# Vectors a search keeps between analyses. Declared before the first analysis, they live in the const plot,
# where every later plot finds them; a vector first made after an analysis would stay in that analysis's plot.
STATE = ("search_low", "search_high", "search_value", "search_above", "search_below", "search_place")


def declare():
    """Control lines that must open the control section of a deck that searches."""
    return [f"let {name} = 0" for name in STATE]


def run(values, seed, stop_ns, step_ns):
    """Control lines for one transient: parameters, the sample's seed, reset and tran.

    The kit's mismatch sections draw anew at a reset unless a seed is set, so the seed goes before every reset.
    """
    lines = [f"alterparam {name} = {value if isinstance(value, str) else number(value)}"
             for name, value in values.items()]
    return [*lines, f"setseed {seed}", "reset", f"tran {number(step_ns)}n {number(stop_ns)}n"]


def bisection(label, parameter, low, high, steps, fixed, seed, stop_ns, step_ns, measure_lines, measure, target,
              log_scale=True):
    """Control lines that find where the vector 'measure' reaches 'target' as 'parameter' rises.

    'measure_lines' run after each transient and leave 'measure', which must rise with the parameter. The ends
    are simulated first: the answer lies below the range when the low end already reaches the target, and above
    it when the high end does not. The lines echo 'result LABEL = answer' and 'result LABEL_place = -1, 0 or 1',
    or 2 when the measure falls from the low end to the high end.
    """
    if low >= high or (log_scale and low <= 0):
        raise BenchError(label, f"the range {number(low)} to {number(high)} is empty or not positive")
    scale, unscale = ("ln", "exp") if log_scale else ("", "")

    def step(value):
        return [*run({**fixed, parameter: value}, seed, stop_ns, step_ns), *measure_lines]

    lines = [f"* {label}: bisection of {parameter} from {number(low)} to {number(high)}"]
    lines += [f"let search_low = {scale}({number(low)})", f"let search_high = {scale}({number(high)})"]

    # Ends of the range
    lines += step(number(high))
    lines += [f"let search_above = {measure} lt {number(target)}"]
    lines += step(number(low))
    lines += [f"let search_below = {measure} ge {number(target)}"]

    # Halve the range a fixed number of times
    lines += [f"repeat {steps}",
              f"let search_value = {unscale}((search_low + search_high) / 2)",
              *step("$&search_value"),
              f"if {measure} ge {number(target)}",
              f"let search_high = {scale}(search_value)",
              "else",
              f"let search_low = {scale}(search_value)",
              "end",
              "end"]
    lines += [f"let search_value = {unscale}((search_low + search_high) / 2)",
              "let search_place = search_above - search_below"
              " + 3 * search_above * search_below",
              f'echo "{RESULT}{label} = $&search_value"',
              f'echo "{RESULT}{label}_place = $&search_place"']
    return lines


def answer(found, label, low, high, unit=""):
    """The answer of a bisection, or a BenchError when it lies outside the searched range."""
    place = found[f"{label}_place"]
    if place == ABOVE:
        raise BenchError(label, f"the answer lies above the searched range, which ends at {number(high)}{unit}")
    if place == BELOW:
        raise BenchError(label, f"the answer lies below the searched range, which starts at {number(low)}{unit}")
    if place != INSIDE:
        raise BenchError(label, "the measure falls as the parameter rises, so no bisection can find the answer")
    return found[label]


def larger(values):
    """The larger of the sides' values, with the side that gave it."""
    if not values:
        raise BenchError("search", "no side was measured")
    side = max(values, key=lambda name: values[name])
    return side, values[side]
