# Read path variables

import copy
import math
from dataclasses import dataclass

from ..cells import efuse_bitcell, sa_dff
from . import area
from ..errors import InputError


@dataclass(frozen=True)
class Variable:
    """A sizer variable: the devices it sets, in one cell, and whether it sets their width or length."""

    name: str
    cell: str
    devices: tuple
    dimension: str


# Each mirrored pair is one variable
READ = (
    Variable("read_nmos_w_um", "efuse_bitcell", ("MN2", "MN4"), "w"),
    Variable("normal_load_w_um", "bl_column", ("MP1", "MP2"), "w"),
    Variable("normal_load_l_um", "bl_column", ("MP1", "MP2"), "l"),
    Variable("test_load_w_um", "bl_column", ("MP3", "MP4"), "w"),
    Variable("test_load_l_um", "bl_column", ("MP3", "MP4"), "l"),
    Variable("sense_w_um", "sa_dff", ("MP2", "MP3"), "w"),
    Variable("sense_l_um", "sa_dff", ("MP2", "MP3"), "l"),
    Variable("sense_tail_w_um", "sa_dff", ("MP1",), "w"),
    Variable("latch_pmos_w_um", "sa_dff", ("MP4", "MP5"), "w"),
    Variable("latch_nmos_w_um", "sa_dff", ("MN1", "MN2"), "w"),
)

# Read path bounds that no read variable uses yet, with the reason
UNSIZED = {"read_timer_taps": "read_timer is not built yet, so the read sequence keeps the benches' timing"}

# Devices that sa_dff draws as two parallel halves, so their width must split into two widths on the grid
HALVED = {("sa_dff", "MP1"), ("sa_dff", "MP4"), ("sa_dff", "MP5"), ("sa_dff", "MN1"), ("sa_dff", "MN2")}


def read_variables(specification):
    """The read variables, each checked to have bounds in the specification."""
    missing = [variable.name for variable in READ if variable.name not in specification.bounds]
    if missing:
        raise InputError(specification.path, f"sizer.bounds has no {missing[0]}, which the read path's sizer varies")
    return READ


class Snap:
    """Puts a point on the grid that each cell can draw, with the fingers that draw it."""

    def __init__(self, kit, base, specification, source):
        self.kit = kit
        self.specification = specification
        area.load_library(kit)
        frame = efuse_bitcell.sized_frame(kit, base, source)
        self.widest_read = efuse_bitcell.widest_read_finger(kit, frame)
        self.grid = kit.grid

    def width(self, cell, device, model, value, bound):
        """(total width, fingers) for a device width, on the grid of each finger and inside the bound."""
        if (cell, device) in HALVED:
            parts, step = 1, 2 * self.grid
        elif (cell, device) == ("efuse_bitcell", "MN2") or (cell, device) == ("efuse_bitcell", "MN4"):
            parts = max(1, math.ceil(value / self.widest_read - 1e-9))
            step = parts * self.grid
        elif cell == "sa_dff" and device in ("MP2", "MP3"):
            parts = sa_dff.input_fingers(self.kit, model, value)
            step = 2 * max(1, parts // 2) * self.grid
        else:
            parts, step = 1, self.grid
        return self.inside(value, step, bound), parts

    def length(self, value, bound):
        return self.inside(value, self.grid, bound)

    def inside(self, value, step, bound):
        """The nearest whole step, moved one step inward where it falls outside the bound."""
        count = round(value / step)
        low, high = bound
        if count * step < low - 1e-9:
            count = math.ceil(low / step - 1e-9)
        if count * step > high + 1e-9:
            count = math.floor(high / step + 1e-9)
        return round(count * step, 6)


def apply(snap, base, variables, point):
    """Sizes with each variable of the point set on its devices, snapped; the snapped point with them."""
    sizes = copy.deepcopy(base)
    snapped = {}
    for variable in variables:
        bound = snap.specification.bounds[variable.name]
        for device in variable.devices:
            size = sizes[variable.cell][device]
            if variable.dimension == "w":
                size["w_um"], size["fingers"] = snap.width(variable.cell, device, size["model"],
                                                           point[variable.name], bound)
                snapped[variable.name] = size["w_um"]
            else:
                size["l_um"] = snap.length(point[variable.name], bound)
                snapped[variable.name] = size["l_um"]
    return sizes, snapped


def base_point(base, variables):
    """The point of the base sizes, read from the first device of each variable."""
    point = {}
    for variable in variables:
        size = base[variable.cell][variable.devices[0]]
        point[variable.name] = size["w_um"] if variable.dimension == "w" else size["l_um"]
    return point
