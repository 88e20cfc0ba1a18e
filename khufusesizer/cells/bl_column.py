# bl_column

import sys

from . import common
from .common import Device

NAME = "bl_column"
PORTS = ("BL", "BLb", "PRECHARGE", "LOADb_NORMAL", "LOADb_TEST", "VDD", "VSS")
DEVICES = {
    "MN1": Device(("BL", "PRECHARGE", "VSS", "VSS"), "precharge"),
    "MN2": Device(("BLb", "PRECHARGE", "VSS", "VSS"), "precharge"),
    "MP1": Device(("BL", "LOADb_NORMAL", "VDD", "VDD"), "load"),
    "MP2": Device(("BLb", "LOADb_NORMAL", "VDD", "VDD"), "load"),
    "MP3": Device(("BL", "LOADb_TEST", "VDD", "VDD"), "load"),
    "MP4": Device(("BLb", "LOADb_TEST", "VDD", "VDD"), "load"),
}
PAIRS = (("MN1", "MN2"), ("MP1", "MP2"), ("MP3", "MP4"))
NOTES = ("MP1 and MP2 are the normal loads and MP3 and MP4 the weaker test loads.",)


def links():
    return common.links(sys.modules[__name__])


def netlist(devices, source):
    return common.subcircuit(sys.modules[__name__], devices, source)
