# Pelgrom estimate of pair offset

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit as kit_data
from ..errors import InputError
from ..output import read_text
from .runner import LIBRARIES

# Instance parameters of the kit's subcircuits that carry area-scaled mismatch, with their nominal values
THRESHOLD = ("delvto", 0.0)
CURRENT = ("factuo", 1.0)

NAME = r"[A-Za-z_]\w*"
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
DRAW = re.compile(rf"^agauss\(\s*({NUMBER})\s*,\s*({NAME})\s*/\s*sqrt\(([^()]*)\)\s*,\s*(.+)\)$", re.IGNORECASE)
SWITCHED = re.compile(rf"^\(\s*{NAME}\s*!=\s*1\s*\?\s*0\s*:\s*({NUMBER})\s*\)$")
PARAM = re.compile(r"^\s*\.param\s", re.IGNORECASE)
ASSIGNMENT = re.compile(rf"({NAME})\s*=\s*(\S+)")
INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Mismatch:
    """Area-scaled mismatch of one model as the kit's mismatch section draws it.

    threshold is the one-sigma delvto in V and current the one-sigma relative factuo (None when the model has
    no such term), each of a device whose m*l*w*scale is 1, with l and w in m.
    """

    model: str
    threshold: float
    current: float | None
    scale: float
    source: Path

    def area(self, w_um, l_um, multiplier=1):
        return multiplier * w_um * 1e-6 * l_um * 1e-6 * self.scale

    def device(self, w_um, l_um, multiplier=1):
        """One-sigma threshold shift in V of one device."""
        return self.threshold / math.sqrt(self.area(w_um, l_um, multiplier))

    def pair(self, w_um, l_um, multiplier=1, overdrive=0.0):
        """One-sigma input-referred offset in V of a differential pair of two such devices.

        The threshold term alone is the Pelgrom estimate. The current-factor term (factuo) refers to the input
        as overdrive/2 times the relative current mismatch, so it depends on the pair's bias, which the model
        files cannot give. It is added in quadrature only when an overdrive in V is passed. The kit's absolute
        w and l deviations (dw_mm, dl_mm) do not scale with area and are left out.
        """
        threshold = math.sqrt(2) * self.device(w_um, l_um, multiplier)
        if not overdrive:
            return threshold
        if self.current is None:
            raise InputError(self.source, f"{self.model} draws no {CURRENT[0]}, so no current-factor term exists")
        current = math.sqrt(2) * self.current / math.sqrt(self.area(w_um, l_um, multiplier)) * overdrive / 2
        return math.hypot(threshold, current)


def pair_offset_sigma(model, w_um, l_um, multiplier=1, overdrive=0.0, process="tt"):
    """Pelgrom estimate in V of the input-referred offset sigma of a pair of the kit's model.

    The estimate is the threshold term, sqrt(2) times the kit's one-device delvto sigma. The kit also draws a
    current factor (factuo), which is left out unless an overdrive is given, because its share depends on the
    bias point (see Mismatch.pair).
    """
    return kit_mismatch(model, process).pair(w_um, l_um, multiplier, overdrive)


def kit_mismatch(model, process="tt"):
    """Mismatch terms of a model from the kit's mismatch section of a process corner and its included files."""
    models = kit_data.load().models
    section = f"mos_{process}_mismatch"
    sources = []
    libraries = [models / name for name, kind in LIBRARIES if kind == "mos"]
    for library in libraries:
        sources += section_sources(library, section)
    return read(model, sources, f"{section} of {' and '.join(str(library) for library in libraries)}")


def section_sources(path, section):
    """(path, text) of a library section's own lines and of each file it includes."""
    text = read_text(path, "corner library")
    match = re.search(rf"^\s*\.lib\s+{section}\s*$(.*?)^\s*\.endl\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise InputError(path, f"has no section {section}")

    # Pad the section so that its line numbers are the library's own
    body = "\n" * text.count("\n", 0, match.start(1)) + match.group(1)
    sources = [(path, body)]
    for name in INCLUDE.findall(body):
        included = path.parent / name
        sources.append((included, read_text(included, f"file included by {section}")))
    return sources


def read_file(model, path):
    """Mismatch terms of a model from one file that holds both its subcircuit and its parameters."""
    path = Path(path)
    return read(model, [(path, read_text(path, "model file"))], path)


def read(model, sources, origin=None):
    """Mismatch terms of a model from (path, text) sources: the subcircuit in one, the parameters in any."""
    origin = origin or sources[0][0]

    # Find the subcircuit
    found = [(path, block) for path, text in sources for block in _subcircuits(text, model)]
    if not found:
        raise InputError(origin, f"defines no subcircuit {model}")
    if len(found) > 1:
        raise InputError(origin, f"defines subcircuit {model} {len(found)} times")
    path, block = found[0]

    # Read how it draws each term
    threshold = _draw(path, model, block, *THRESHOLD)
    if threshold is None:
        raise InputError(path, f"subcircuit {model} draws no {THRESHOLD[0]}, so it has no threshold mismatch")
    current = _draw(path, model, block, *CURRENT)
    if current is not None and current[1] != threshold[1]:
        raise InputError(path, f"subcircuit {model} scales {CURRENT[0]} and {THRESHOLD[0]} by different areas")

    # Look up the parameters
    name, scale, divisor = threshold
    value, source = _parameter(sources, origin, model, name)
    if current is not None:
        current_value, _ = _parameter(sources, origin, model, current[0])
        current = current_value / current[2]
    return Mismatch(model=model, threshold=value / divisor, current=current, scale=scale, source=source)


def _subcircuits(text, model):
    pattern = rf"^\s*\.subckt\s+{re.escape(model)}\s.*?^\s*\.ends\b"
    return re.findall(pattern, text, re.MULTILINE | re.DOTALL | re.IGNORECASE)


def _draw(path, model, block, parameter, nominal):
    """(name, scale, divisor) of every agauss(nominal, NAME/sqrt(m*l*w*SCALE), SIGMA) that sets a parameter."""
    expressions = re.findall(rf"\b{parameter}\s*=\s*'([^']*)'", block, re.IGNORECASE)
    if not expressions:
        return None
    draws = set()
    for expression in expressions:
        expression = expression.strip()
        match = DRAW.match(expression)
        if match is None or float(match.group(1)) != nominal:
            raise InputError(path, f"subcircuit {model} sets {parameter}='{expression}', expected "
                                   f"agauss({nominal:g}, NAME/sqrt(m*l*w*SCALE), SIGMA)")
        factors = [factor.strip().lower() for factor in match.group(3).split("*")]
        numbers = [factor for factor in factors if re.fullmatch(NUMBER, factor)]
        if sorted(set(factors) - set(numbers)) != ["l", "m", "w"] or len(factors) != 4 or len(numbers) != 1:
            raise InputError(path, f"subcircuit {model} scales {parameter} by sqrt({match.group(3)}), "
                                   "not by sqrt(m*l*w*SCALE)")
        switched = SWITCHED.match(match.group(4).strip())
        divisor = switched.group(1) if switched else match.group(4).strip()
        if not re.fullmatch(NUMBER, divisor) or float(divisor) <= 0:
            raise InputError(path, f"subcircuit {model} draws {parameter} with sigma '{match.group(4)}', "
                                   "which is neither a number nor (mm_ok != 1 ? 0 : N)")
        draws.add((match.group(2).lower(), float(numbers[0]), float(divisor)))
    if len(draws) > 1:
        raise InputError(path, f"subcircuit {model} draws {parameter} in {len(draws)} different ways")
    return draws.pop()


def _parameter(sources, origin, model, name):
    """Value of a .param and the file that sets it."""
    values = {}
    for path, text in sources:
        for index, line in enumerate(text.splitlines(), start=1):
            if not PARAM.match(line):
                continue
            for key, text_value in ASSIGNMENT.findall(line):
                if key.lower() != name:
                    continue
                try:
                    value = kit_data.spice_number(text_value)
                except ValueError:
                    raise InputError(path, f"line {index}: {key} = '{text_value}' is not a number") from None
                if value <= 0:
                    raise InputError(path, f"line {index}: {key} = {text_value} is not above 0")
                values.setdefault(value, path)
    if not values:
        raise InputError(origin, f"sets no {name}, which subcircuit {model} draws its mismatch from")
    if len(values) > 1:
        raise InputError(origin, f"sets {name} to {len(values)} different values")
    return next(iter(values.items()))
