# sa_dff

import sys

from . import common
from .common import Device

NAME = "sa_dff"
PORTS = ("BL", "BLb", "SAENb", "DOUT", "VDD", "VSS")
DEVICES = {
    # StrongARM stage
    "MP1": Device(("TAIL", "SAENb", "VDD", "VDD"), "core_pmos"),
    "MP2": Device(("P", "BL", "TAIL", "VDD"), "core_pmos"),
    "MP3": Device(("Q", "BLb", "TAIL", "VDD"), "core_pmos"),
    "MP4": Device(("RESET", "SET", "P", "VDD"), "core_pmos"),
    "MP5": Device(("SET", "RESET", "Q", "VDD"), "core_pmos"),
    "MN1": Device(("RESET", "SET", "VSS", "VSS"), "core_nmos"),
    "MN2": Device(("SET", "RESET", "VSS", "VSS"), "core_nmos"),
    "MN3": Device(("P", "SAENb", "VSS", "VSS"), "core_nmos"),
    "MN4": Device(("Q", "SAENb", "VSS", "VSS"), "core_nmos"),
    "MN5": Device(("RESET", "SAENb", "VSS", "VSS"), "core_nmos"),
    "MN6": Device(("SET", "SAENb", "VSS", "VSS"), "core_nmos"),

    # NOR set-reset latch
    "MP6": Device(("NOR1", "RESET", "VDD", "VDD"), "core_pmos"),
    "MP7": Device(("DOUT", "DOUTb", "NOR1", "VDD"), "core_pmos"),
    "MP8": Device(("NOR2", "SET", "VDD", "VDD"), "core_pmos"),
    "MP9": Device(("DOUTb", "DOUT", "NOR2", "VDD"), "core_pmos"),
    "MN7": Device(("DOUT", "RESET", "VSS", "VSS"), "core_nmos"),
    "MN8": Device(("DOUT", "DOUTb", "VSS", "VSS"), "core_nmos"),
    "MN9": Device(("DOUTb", "SET", "VSS", "VSS"), "core_nmos"),
    "MN10": Device(("DOUTb", "DOUT", "VSS", "VSS"), "core_nmos"),
}
PAIRS = (("MP2", "MP3"), ("MP4", "MP5"), ("MN1", "MN2"), ("MN3", "MN4"), ("MN5", "MN6"),
         ("MP6", "MP8"), ("MP7", "MP9"), ("MN7", "MN9"), ("MN8", "MN10"))
NOTES = ("A lower BL draws less current in MP2, so SET rises when BL is above BLb and DOUT becomes 1.",
         "SET and RESET rest low while SAENb is high, and the NOR latch holds DOUT.")


def links():
    return common.links(sys.modules[__name__])


def netlist(devices, source):
    return common.subcircuit(sys.modules[__name__], devices, source)
