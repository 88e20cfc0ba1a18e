# Sizes file reader

import math
from pathlib import Path

from . import cells
from . import kit as kit_data
from . import spec as spec_file
from .errors import InputError
from .yamlfile import read_yaml

TOP_KEYS = {"made_by", "spec", "sizer", "cells"}
DEVICE_KEYS = {"model", "w_um", "l_um", "fingers"}
SUFFIX = ".sizes.yaml"
SLACK = 1e-9


def load(path):
    """Return {cell: {device: {model, w_um, l_um, fingers}}} from a sizes file, checked against its specification."""
    return load_with_specification(path)[0]


def load_with_specification(path):
    """The checked sizes of a sizes file and the specification that it names."""
    path = Path(path)
    data = read_yaml(path)
    if not isinstance(data, dict) or not isinstance(data.get("cells"), dict):
        raise InputError(path, "the file has no 'cells' mapping")
    unknown = sorted(set(data) - TOP_KEYS)
    if unknown:
        raise InputError(path, f"unknown key '{unknown[0]}'")
    made_by = data.get("made_by")
    if not isinstance(made_by, str) or not made_by:
        raise InputError(path, "made_by must name what made these sizes (budget, or the sizer)")
    if "sizer" in data and not isinstance(data["sizer"], dict):
        raise InputError(path, "sizer must be a mapping, the sizer's record of how it made these sizes")
    if made_by == "sizer" and "sizer" not in data:
        raise InputError(path, "made_by is sizer, but the file has no sizer record")
    specification = _specification(path, data)

    # Devices of each registered cell
    kit = kit_data.load(specification.kit)
    sizes = {}
    for cell, devices in data["cells"].items():
        if cell not in cells.CELLS:
            raise InputError(path, f"cells.{cell} is not a registered cell (cells: {', '.join(cells.CELLS)})")
        if not isinstance(devices, dict) or not devices:
            raise InputError(path, f"cells.{cell} must map device names to sizes")
        module = cells.CELLS[cell]
        extra = [name for name in devices if name not in module.DEVICES]
        if extra:
            raise InputError(path, f"{module.NAME} has no device {extra[0]}")
        sizes[cell] = {name: _device(kit, path, f"cells.{cell}.{name}", size, f"{module.NAME} {name}",
                                     module.DEVICES[name].role)
                       for name, size in devices.items()}
    for name, module in cells.CELLS.items():
        cells.common.check(module, sizes.get(name), path)
        _follows(specification, module, sizes[name], path)
    return sizes, specification


def _specification(path, data):
    """The specification that the file's spec key names, relative to the sizes file, whose name it must share."""
    value = data.get("spec")
    if not isinstance(value, str) or not value:
        raise InputError(path, "spec must name the specification file that these sizes are for")
    target = (path.parent / value).resolve()
    if not target.is_file():
        raise InputError(path, f"spec names {value}, which is not a file ({target} was looked for)")
    specification = spec_file.load(target)
    if path.name != f"{specification.name}{SUFFIX}":
        raise InputError(path, f"sizes {specification.name}, so it must be named {specification.name}{SUFFIX}")
    return specification


def _follows(specification, module, devices, path):
    """Refuse a read device or link that the specification does not choose."""
    for name, device in module.DEVICES.items():
        size = devices[name]
        if device.role == "read" and size["model"] != specification.read_device:
            raise InputError(path, f"{module.NAME} {name} is {size['model']}, but the specification's read_device "
                                   f"is {specification.read_device}")
        if device.role == "link" and size["model"] != specification.link_device:
            raise InputError(path, f"{module.NAME} {name} is {size['model']}, but the specification's link device "
                                   f"is {specification.link_device}")
        if device.role == "link" and abs(size["w_um"] - specification.link_width_um) > SLACK:
            raise InputError(path, f"{module.NAME} {name} w_um is {size['w_um']:g}, but the specification's link "
                                   f"width is {specification.link_width_um:g} um")


def _device(kit, path, key, size, label, role):
    if not isinstance(size, dict):
        raise InputError(path, f"{key} must be a mapping")
    missing = sorted({"model", "w_um", "l_um"} - set(size))
    if missing:
        raise InputError(path, f"{key} is missing '{missing[0]}'")
    unknown = sorted(set(size) - DEVICE_KEYS)
    if unknown:
        raise InputError(path, f"{key} has unknown key '{unknown[0]}'")
    model = size["model"]
    if not isinstance(model, str) or model not in kit_data.PCELLS:
        raise InputError(path, f"{key}.model {model!r} is not a device of this kit "
                               f"({', '.join(kit_data.PCELLS)})")

    # Model that the role allows
    allowed = cells.common.ROLE_MODELS[role]
    if model not in allowed:
        raise InputError(path, f"{label} is the {role} device, so its model must be {' or '.join(allowed)}, "
                               f"not {model}")

    # Fingers, which a link does not have
    if role == "link" and "fingers" in size:
        raise InputError(path, f"{key}.fingers is given, but an rsil link has no fingers")
    fingers = size.get("fingers", 1)
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise InputError(path, f"{key}.fingers must be a whole number of at least 1")

    # Width of one finger and length, within the kit's limits and on its grid
    for name in ("w_um", "l_um"):
        value = size[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(path, f"{key}.{name} must be a finite number, not {value!r}")
    (least_width, least_length), (most_width, most_length) = kit.minimum(model), kit.maximum(model)
    finger = size["w_um"] / fingers
    each = f" per finger ({fingers} fingers)" if fingers > 1 else ""
    if finger < least_width - SLACK:
        raise InputError(path, f"{key}.w_um{each} is {finger:.6g}, below the kit minimum of {least_width:g} um")
    if finger > most_width + SLACK:
        raise InputError(path, f"{key}.w_um{each} is {finger:.6g}, above the kit maximum of {most_width:g} um")
    if size["l_um"] < least_length - SLACK:
        raise InputError(path, f"{key}.l_um is below the kit minimum of {least_length:g} um")
    if size["l_um"] > most_length + SLACK:
        raise InputError(path, f"{key}.l_um is above the kit maximum of {most_length:g} um")
    if not kit.on_grid(finger):
        below, above = kit.nearest(finger)
        raise InputError(path, f"{key}.w_um{each} is {finger:.6g} um, off the {kit.grid:g} um grid; the nearest "
                               f"legal w_um are {below * fingers:.6g} and {above * fingers:.6g}")
    if not kit.on_grid(size["l_um"]):
        below, above = kit.nearest(size["l_um"])
        raise InputError(path, f"{key}.l_um is {size['l_um']:.6g} um, off the {kit.grid:g} um grid; the nearest "
                               f"legal l_um are {below:.6g} and {above:.6g}")
    return {"model": model, "w_um": float(size["w_um"]), "l_um": float(size["l_um"]), "fingers": fingers}
