# Specification reader

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit as kit_data
from .errors import InputError
from .yamlfile import read_yaml

TOP_KEYS = {"name", "kit", "rows", "columns", "supplies", "link", "program_current_ma", "read_device",
            "corners", "limits", "sizer"}
READ_DEVICES = ("sg13_lv_nmos", "sg13_hv_nmos")
LINK_DEVICES = ("rsil",)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
EXTREMES = ("bcs", "wcs")
STATISTICS = ("mean", "sigma", "sigma/mean", "3sigma")

CORNER_KEYS = {"name": True, "process": True, "vdd": True, "temp": True, "res": False, "cap": False, "vio": True}
ROW_KEYS = {"name": True, "figure": True, "min": False, "max": False, "unit": False, "stretch": False,
            "corners": False, "samples": False, "statistic": False}

# Sizer variables, one for each mirrored pair and one for the sense tail: model for widths ("read" follows
# read_device), "length" or "count"
VARIABLES = {
    "program_nmos_w_um": "sg13_hv_nmos",
    "pd_pmos_w_um": "sg13_hv_pmos",
    "wwl_pmos_w_um": "sg13_hv_pmos",
    "wwl_nmos_w_um": "sg13_hv_nmos",
    "read_nmos_w_um": "read",
    "normal_load_w_um": "sg13_lv_pmos",
    "normal_load_l_um": ("length", "sg13_lv_pmos"),
    "test_load_w_um": "sg13_lv_pmos",
    "test_load_l_um": ("length", "sg13_lv_pmos"),
    "sense_w_um": "sg13_lv_pmos",
    "sense_l_um": ("length", "sg13_lv_pmos"),
    "sense_tail_w_um": "sg13_lv_pmos",
    "latch_pmos_w_um": "sg13_lv_pmos",
    "latch_nmos_w_um": "sg13_lv_nmos",
    "read_timer_taps": "count",
}
WIDTH_FACTOR = 4
SLACK = 1e-9

# Largest row and column count: a 32 x 32 array (the 1 kbit variant) of transistor-level cells in one bench
MAX_SIDE = 32

# A supply may lie this far about a nominal supply of the kit's cell libraries, as their core corners do
SUPPLY_TOLERANCE = 0.1
NAME_PATTERN = re.compile(r"[a-z][a-z0-9_]*$")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None
    cap: str | None
    vio: float


@dataclass(frozen=True)
class Row:
    """One limits row; corners None means every corner."""

    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str | None
    stretch: bool
    corners: tuple | None
    samples: int | None
    statistic: str | None


@dataclass(frozen=True)
class Spec:
    """A checked specification; intact_ohm and each bound are (min, max)."""

    path: Path
    name: str
    kit: str
    rows: int
    columns: int
    vdd: float
    vio: float
    link_device: str
    link_width_um: float
    intact_ohm: tuple
    program_current_ma: float
    read_device: str
    corners: tuple
    limits: tuple
    bounds: dict
    guard_band: dict

    def corner(self, name, needed_by):
        """The corner of that name, or an InputError that says what needed it."""
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise InputError(self.path, f"has no corner {name}, which {needed_by} needs")


class _Reader:
    """Typed access to the parsed file, raising InputError with the dotted key."""

    def __init__(self, path):
        self.path = path

    def fail(self, key, reason):
        raise InputError(self.path, f"{key} {reason}" if key else f"the file {reason}")

    def mapping(self, data, key, keys):
        """Check a mapping against {key: required} and return it."""
        if not isinstance(data, dict):
            self.fail(key, f"must be a mapping, not {_kind(data)}")
        for name, required in keys.items():
            if required and name not in data:
                self.fail(_join(key, name), "is missing")
        for name in data:
            if name not in keys:
                self.fail(_join(key, name), "is not a known key")
        return data

    def number(self, data, key, name, low=None, positive=False):
        value = data[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(_join(key, name), f"must be a number, not {_kind(value)}")
        if not math.isfinite(value):
            self.fail(_join(key, name), f"must be a finite number, not {value}")
        if positive and value <= 0:
            self.fail(_join(key, name), f"must be above 0, not {value}")
        if low is not None and value < low - SLACK:
            self.fail(_join(key, name), f"{value} is below the least allowed value {low:g}")
        return value

    def whole(self, data, key, name):
        value = data[name]
        if isinstance(value, bool) or not isinstance(value, int):
            self.fail(_join(key, name), f"must be a whole number, not {_kind(value)}")
        return value

    def text(self, data, key, name, choices=None):
        value = data[name]
        if not isinstance(value, str) or not value:
            self.fail(_join(key, name), f"must be a word, not {_kind(value)}")
        if choices is not None and value not in choices:
            self.fail(_join(key, name), f"'{value}' is not one of {', '.join(choices)}")
        return value

    def flag(self, data, key, name):
        value = data[name]
        if not isinstance(value, bool):
            self.fail(_join(key, name), f"must be true or false, not {_kind(value)}")
        return value

    def listing(self, data, key, name):
        value = data[name]
        if not isinstance(value, list) or not value:
            self.fail(_join(key, name), f"must be a list with at least one entry, not {_kind(value)}")
        return value

    def span(self, data, key, low=None, whole=False):
        """Return (min, max) from a {min, max} mapping, min at least low."""
        self.mapping(data, key, {"min": True, "max": True})
        if whole:
            least, most = self.whole(data, key, "min"), self.whole(data, key, "max")
        else:
            least = self.number(data, key, "min", positive=True)
            most = self.number(data, key, "max", positive=True)
        if low is not None and least < low - SLACK:
            self.fail(_join(key, "min"), f"{least} is below the least allowed value {low:g}")
        if least > most:
            self.fail(_join(key, "min"), f"{least} is above max {most}")
        return least, most


def _join(key, name):
    return f"{key}.{name}" if key else str(name)


def _kind(value):
    return "nothing" if value is None else type(value).__name__


def _label(entry, section, index):
    """Name a list entry by its own name where it has one."""
    name = entry.get("name") if isinstance(entry, dict) else None
    return f"{section}.{name}" if isinstance(name, str) and NAME_PATTERN.match(name) else f"{section}[{index}]"


def load(path):
    """Return the checked Spec held in a specification YAML file, or raise InputError."""
    path = Path(path)
    data = read_yaml(path)

    # Top level
    reader = _Reader(path)
    reader.mapping(data, "", {key: True for key in TOP_KEYS})
    name = reader.text(data, "", "name")
    if not NAME_PATTERN.match(name):
        reader.fail("name", f"'{name}' must be lower-case letters, digits and underscores")
    if name != path.stem:
        reader.fail("name", f"'{name}' must be the file's name, {path.stem}, so that its sizes file can be found")
    kit = _kit(reader, data)
    rows = _side(reader, data, "rows")
    columns = _side(reader, data, "columns")

    # Supplies and link
    supplies = reader.mapping(data["supplies"], "supplies", {"vdd": True, "vio": True})
    vdd, vio = _supplies(reader, supplies, "supplies", kit)
    link = reader.mapping(data["link"], "link", {"device": True, "width_um": True, "intact_ohm": True})
    link_device = reader.text(link, "link", "device", LINK_DEVICES)
    link_width = reader.number(link, "link", "width_um", low=kit.minimum(link_device)[0])
    if link_width > kit.maximum(link_device)[0] + SLACK:
        reader.fail("link.width_um", f"{link_width} is above the kit maximum {kit.maximum(link_device)[0]:g}")
    if not kit.on_grid(link_width):
        below, above = kit.nearest(link_width)
        reader.fail("link.width_um",
                    f"{link_width} is off the {kit.grid:g} um grid (nearest {below:.4g} or {above:.4g} um)")
    intact = reader.span(link["intact_ohm"], "link.intact_ohm")
    program_current = reader.number(data, "", "program_current_ma", positive=True)
    read_device = reader.text(data, "", "read_device", READ_DEVICES)

    # Corners and limits
    corners = _corners(reader, reader.listing(data, "", "corners"), kit)
    limits = _limits(reader, reader.listing(data, "", "limits"), [corner.name for corner in corners])

    # Sizer
    sizer = reader.mapping(data["sizer"], "sizer", {"bounds": True, "guard_band": True})
    bounds = _bounds(reader, sizer["bounds"], read_device, kit)
    guard_band = _guard_band(reader, sizer["guard_band"], limits)

    return Spec(path=path, name=name, kit=kit.name, rows=rows, columns=columns, vdd=vdd, vio=vio,
                link_device=link_device, link_width_um=link_width, intact_ohm=intact,
                program_current_ma=program_current, read_device=read_device, corners=corners,
                limits=limits, bounds=bounds, guard_band=guard_band)


def _kit(reader, data):
    """The kit named by the file, loaded from under PDK_ROOT."""
    name = reader.text(data, "", "kit")
    try:
        return kit_data.load(name)
    except InputError as error:
        reader.fail("kit", f"'{name}' cannot be used: {error.path} {error.reason}")


def _side(reader, data, name):
    value = reader.whole(data, "", name)
    if value < 2 or value & (value - 1):
        reader.fail(name, f"must be a power of two of at least 2, not {value}")
    if value > MAX_SIDE:
        reader.fail(name, f"{value} is above {MAX_SIDE}, the most that the transistor-level benches carry")
    return value


def supply_ranges(kit):
    """(least, greatest) VDD and VIO in V, about the nominal supplies of the kit's core and IO cell libraries."""
    core, io = kit.operating.core_nominal, kit.operating.io_nominal
    return ((min(core) * (1 - SUPPLY_TOLERANCE), max(core) * (1 + SUPPLY_TOLERANCE)),
            (min(io) * (1 - SUPPLY_TOLERANCE), max(io) * (1 + SUPPLY_TOLERANCE)))


def _supplies(reader, data, key, kit):
    """VDD and VIO of a mapping, VIO above VDD and each within the kit's range."""
    vdd = reader.number(data, key, "vdd", positive=True)
    vio = reader.number(data, key, "vio", positive=True)
    if vio < vdd:
        reader.fail(_join(key, "vio"), f"{vio} V is below vdd {vdd} V, but the program supply must be the higher")
    for name, value, (least, most), oxide in zip(("vdd", "vio"), (vdd, vio), supply_ranges(kit), ("thin", "thick")):
        if not least - SLACK <= value <= most + SLACK:
            reader.fail(_join(key, name), f"{value} V is outside {least:.3g} to {most:.3g} V, the range of the kit's "
                                          f"{oxide}-oxide supply")
    return vdd, vio


def _corners(reader, entries, kit):
    coldest, hottest = kit.operating.temperature
    corners = []
    for index, entry in enumerate(entries):
        key = _label(entry, "corners", index)
        reader.mapping(entry, key, CORNER_KEYS)
        vdd, vio = _supplies(reader, entry, key, kit)
        corner = Corner(
            name=reader.text(entry, key, "name"),
            process=reader.text(entry, key, "process", PROCESSES),
            vdd=vdd,
            temp=reader.number(entry, key, "temp"),
            res=reader.text(entry, key, "res", EXTREMES) if "res" in entry else None,
            cap=reader.text(entry, key, "cap", EXTREMES) if "cap" in entry else None,
            vio=vio,
        )
        if not coldest - SLACK <= corner.temp <= hottest + SLACK:
            reader.fail(_join(key, "temp"), f"{corner.temp} C is outside {coldest:g} to {hottest:g} C, the range of "
                                            "the kit's cell libraries")
        if corner.name in [earlier.name for earlier in corners]:
            reader.fail(_join(key, "name"), f"'{corner.name}' is given twice")
        corners.append(corner)
    return tuple(corners)


def _limits(reader, entries, corner_names):
    rows = []
    for index, entry in enumerate(entries):
        key = _label(entry, "limits", index)
        reader.mapping(entry, key, ROW_KEYS)
        name = reader.text(entry, key, "name")
        if not NAME_PATTERN.match(name):
            reader.fail(_join(key, "name"), f"'{name}' must be lower-case letters, digits and underscores")
        if name in [earlier.name for earlier in rows]:
            reader.fail(_join(key, "name"), f"'{name}' is given twice")

        # Limit values
        if "min" not in entry and "max" not in entry:
            reader.fail(key, "has neither min nor max")
        least = reader.number(entry, key, "min") if "min" in entry else None
        most = reader.number(entry, key, "max") if "max" in entry else None
        if least is not None and most is not None and least > most:
            reader.fail(_join(key, "min"), f"{least} is above max {most}")

        # Corners of the row
        corners = None
        if "corners" in entry:
            corners = reader.listing(entry, key, "corners")
            for position, corner in enumerate(corners):
                if corner not in corner_names:
                    reader.fail(f"{key}.corners[{position}]", f"'{corner}' is not one of the corners")
            if len(set(corners)) != len(corners):
                reader.fail(_join(key, "corners"), "names a corner twice")
            corners = tuple(corners)

        # Mismatch samples
        samples = reader.whole(entry, key, "samples") if "samples" in entry else None
        if samples is not None and samples < 2:
            reader.fail(_join(key, "samples"), f"must be at least 2, not {samples}")
        statistic = reader.text(entry, key, "statistic", STATISTICS) if "statistic" in entry else None
        if statistic is not None and samples is None:
            reader.fail(_join(key, "statistic"), "needs samples")

        rows.append(Row(
            name=name,
            figure=reader.text(entry, key, "figure"),
            min=least,
            max=most,
            unit=reader.text(entry, key, "unit") if "unit" in entry else None,
            stretch=reader.flag(entry, key, "stretch") if "stretch" in entry else False,
            corners=corners,
            samples=samples,
            statistic=statistic,
        ))
    return tuple(rows)


def _bounds(reader, data, read_device, kit):
    reader.mapping(data, "sizer.bounds", {name: True for name in VARIABLES})
    bounds = {}
    for name, kind in VARIABLES.items():
        key = f"sizer.bounds.{name}"
        if kind == "count":
            bounds[name] = reader.span(data[name], key, low=1, whole=True)
        elif isinstance(kind, tuple):
            bounds[name] = reader.span(data[name], key, low=kit.minimum(kind[1])[1])
        else:
            model = read_device if kind == "read" else kind
            bounds[name] = reader.span(data[name], key, low=WIDTH_FACTOR * kit.minimum(model)[0])
    return bounds


def _guard_band(reader, data, limits):
    if not isinstance(data, dict):
        reader.fail("sizer.guard_band", f"must be a mapping, not {_kind(data)}")
    names = [row.name for row in limits]
    for name in data:
        if name not in names:
            reader.fail(f"sizer.guard_band.{name}", "names no row of limits")
    for row in limits:
        if not row.stretch and row.name not in data:
            reader.fail(f"sizer.guard_band.{row.name}", "is missing (every binding row needs a guard band)")
    for name in data:
        fraction = reader.number(data, "sizer.guard_band", name)
        if not 0 <= fraction < 1:
            reader.fail(f"sizer.guard_band.{name}", f"must lie from 0 up to but not including 1, not {fraction}")
    return dict(data)


def aim(spec, name):
    """Return the (min, max) a sizer aims at for a row, its limits moved inward by the guard band."""
    row = next((row for row in spec.limits if row.name == name), None)
    if row is None:
        raise KeyError(name)
    fraction = spec.guard_band.get(name, 0)
    least = None if row.min is None else row.min + fraction * abs(row.min)
    most = None if row.max is None else row.max - fraction * abs(row.max)
    return least, most


def limits_table(spec):
    """Return {corners, rows} as lists of dicts with the limits file's keys, absent keys as None."""
    corners = [{"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                "res": corner.res, "cap": corner.cap, "vio": corner.vio} for corner in spec.corners]
    rows = [{"name": row.name, "figure": row.figure, "min": row.min, "max": row.max, "unit": row.unit,
             "stretch": row.stretch, "corners": None if row.corners is None else list(row.corners),
             "samples": row.samples, "statistic": row.statistic} for row in spec.limits]
    return {"corners": corners, "rows": rows}
