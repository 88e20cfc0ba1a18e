# Sizes file reader

import math
from pathlib import Path

from . import kit as kit_data
from .errors import InputError
from .yamlfile import read_yaml

DEVICE_KEYS = {"model", "w_um", "l_um", "fingers"}


def load(path):
    """Return {cell: {device: {model, w_um, l_um, fingers}}} from a sizes file."""
    path = Path(path)
    data = read_yaml(path)
    if not isinstance(data, dict) or not isinstance(data.get("cells"), dict):
        raise InputError(path, "has no 'cells' mapping")
    unknown = set(data) - {"made_by", "spec", "cells"}
    if unknown:
        raise InputError(path, f"unknown key '{sorted(unknown)[0]}'")

    kit = kit_data.load()
    cells = {}
    for cell, devices in data["cells"].items():
        if not isinstance(devices, dict) or not devices:
            raise InputError(path, f"cells.{cell} must map device names to sizes")
        cells[cell] = {name: _device(kit, path, f"cells.{cell}.{name}", size) for name, size in devices.items()}
    return cells


def _device(kit, path, key, size):
    if not isinstance(size, dict):
        raise InputError(path, f"{key} must be a mapping")
    missing = {"model", "w_um", "l_um"} - set(size)
    if missing:
        raise InputError(path, f"{key} is missing '{sorted(missing)[0]}'")
    unknown = set(size) - DEVICE_KEYS
    if unknown:
        raise InputError(path, f"{key} has unknown key '{sorted(unknown)[0]}'")
    if size["model"] not in kit_data.PCELLS:
        raise InputError(path, f"{key}.model '{size['model']}' is not a device of this kit")
    fingers = size.get("fingers", 1)
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise InputError(path, f"{key}.fingers must be a whole number of at least 1")
    for name in ("w_um", "l_um"):
        value = size[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(path, f"{key}.{name} must be a finite number")
    width, length = kit.minimum(size["model"])
    if size["w_um"] / fingers < width - 1e-9:
        raise InputError(path, f"{key}.w_um per finger is below the kit minimum of {width:g} um")
    if size["l_um"] < length - 1e-9:
        raise InputError(path, f"{key}.l_um is below the kit minimum of {length:g} um")
    return {"model": size["model"], "w_um": float(size["w_um"]), "l_um": float(size["l_um"]), "fingers": fingers}
