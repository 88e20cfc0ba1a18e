# Kit data

import functools
import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from .errors import InputError
from .output import read_text

SUPPORTED = ("ihp-sg13g2",)
TECHNOLOGY = {"ihp-sg13g2": "sg13g2"}
PCELL_LIBRARY = {"ihp-sg13g2": "SG13_dev"}

# Kit files under the kit's folder
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
DEVICE_FILE = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
MODELS = "libs.tech/ngspice/models"
KLAYOUT = "libs.tech/klayout"
MAGIC_EXTRACT = "libs.tech/magic/ihp-sg13g2-extract.tech"
CORE_LIBERTY = "libs.ref/sg13g2_stdcell/lib"
IO_LIBERTY = "libs.ref/sg13g2_io/lib"

# Liberty header lines read for operating conditions, and the temperature of a nominal corner
HEADER_BYTES = 16384
NOMINAL_TEMPERATURE = 25
TEMPERATURE_LINE = r"nom_temperature\s*:\s*([^;\s]+)\s*;"

# PCell whose limits hold for each model
PCELLS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
    "rsil": "rsil",
}

# The DRC deck writes the rules of Metal2 and up as Mn and of Via2 and up as Vn
SHARED_RULES = {re.compile(r"^M[2-5]_"): "Mn_", re.compile(r"^V[2-4]_"): "Vn_"}

UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def spice_number(text):
    """Read a SPICE number such as 4.5e-6, 0.5u or 2k."""
    match = SPICE_NUMBER.match(text.strip())
    if match is None:
        raise ValueError(text)
    return float(match.group(1)) * UNITS.get((match.group(2) or "").lower(), 1.0)


@dataclass(frozen=True)
class Operating:
    """Operating conditions of the kit's cell libraries: nominal supplies in V and the temperature span in C."""

    core_nominal: tuple
    io_nominal: tuple
    temperature: tuple


@dataclass(frozen=True)
class Link:
    """rsil figures of the kit's ngspice model; sheet in ohm/sq by res corner, lengths in m."""

    sheet: dict
    head_spec: float
    width_offset: float
    tc1: float
    tc2: float


class Kit:
    """One installed kit, its values read from its own files."""

    def __init__(self, name, folder):
        self.name = name
        self.folder = folder
        self.technology = TECHNOLOGY[name]
        self.pcell_library = PCELL_LIBRARY[name]
        self.layers = _layers(folder / LAYER_FILE)
        self.rules = _rules(folder / RULE_FILE)
        self.devices = _devices(folder / DEVICE_FILE)
        self.grid = self.rule("grid")

    @property
    def klayout_path(self):
        return self.folder / KLAYOUT

    @property
    def models(self):
        return self.folder / MODELS

    @property
    def spiceinit(self):
        path = self.folder / SPICEINIT
        if not path.is_file():
            raise InputError(path, "the kit's ngspice start-up file is missing")
        return path

    def layer(self, name):
        """(layer, datatype) of a layer by the kit's name: 'NWell' is its drawing, 'Metal1.pin' a purpose."""
        key = name if "." in name else f"{name}.drawing"
        if key not in self.layers:
            raise InputError(self.folder / LAYER_FILE, f"names no layer {key}")
        return self.layers[key]

    def rule(self, name):
        """A rule value in um by the kit's name, such as 'Rsil.a' or 'V2.b'."""
        key = name.replace(".", "_")
        for pattern, shared in SHARED_RULES.items():
            key = pattern.sub(shared, key)
        if key not in self.rules:
            raise InputError(self.folder / RULE_FILE, f"has no rule {name}")
        return self.rules[key]

    def minimum(self, model):
        """Least width (of one finger) and length in um that the kit's PCell draws for a model."""
        return self._limits(model, ("minW", "minL"))

    def maximum(self, model):
        """Greatest width (of one finger) and length in um that the kit's PCell draws for a model."""
        return self._limits(model, ("maxW", "maxL"))

    def _limits(self, model, limits):
        if model not in PCELLS:
            raise InputError(self.folder / DEVICE_FILE, f"has no device {model}")
        pcell = PCELLS[model]
        values = []
        for limit in limits:
            key = f"{pcell}_{limit}"
            if key not in self.devices:
                raise InputError(self.folder / DEVICE_FILE, f"has no {key}")
            values.append(self.devices[key])
        return tuple(values)

    def pcell(self, model):
        return PCELLS[model]

    def snap(self, value):
        return round(value / self.grid) * self.grid

    def on_grid(self, value):
        """True when a length in um is a whole number of grid steps."""
        return abs(value / self.grid - round(value / self.grid)) < 1e-6

    def nearest(self, value):
        """The grid points in um just below and just above a length."""
        below = math.floor(value / self.grid + 1e-6) * self.grid
        return below, below + self.grid

    @functools.cached_property
    def operating(self):
        """Nominal supplies and temperature span stated by the kit's standard-cell and IO Liberty files."""
        return _operating(self.folder / CORE_LIBERTY, self.folder / IO_LIBERTY)

    @functools.cached_property
    def contacts(self):
        """Ohms per cut of each contact type in Magic's default extraction variant, which signoff's extraction uses."""
        return _contacts(self.folder / MAGIC_EXTRACT)

    @functools.cached_property
    def link(self):
        """rsil figures from the kit's resistor models and res corners."""
        return _link(self.models)


def root():
    """The folder named by PDK_ROOT."""
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise InputError("PDK_ROOT", "is not set; it must name the folder that holds the ihp-sg13g2 kit")
    return Path(value)


@functools.lru_cache(maxsize=None)
def _load(name, folder):
    return Kit(name, Path(folder))


def load(name="ihp-sg13g2"):
    """The kit of that name under PDK_ROOT, or an InputError that says why not."""
    base = root()
    folder = base / name
    if "/" in name or name in (".", "..") or not folder.is_dir():
        raise InputError(folder, f"is no folder, so kit '{name}' is not installed on this machine")
    if name not in SUPPORTED:
        raise InputError(folder, f"holds kit '{name}', which is not supported (only {', '.join(SUPPORTED)})")
    return _load(name, str(folder))


def _read(path, what):
    return read_text(path, f"kit's {what}")


def _layers(path):
    """{'Activ.drawing': (1, 0), ...} from the kit's KLayout layer properties."""
    try:
        tree = ElementTree.fromstring(_read(path, "layer properties"))
    except ElementTree.ParseError as error:
        raise InputError(path, f"is not a layer properties file ({error})") from None
    layers = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        match = re.match(r"^(\d+)/(\d+)", source or "")
        if name and match:
            layers.setdefault(name.strip(), (int(match.group(1)), int(match.group(2))))
    if not layers:
        raise InputError(path, "lists no layers")
    return layers


def _json(path, what, section):
    try:
        data = json.loads(_read(path, what))
    except json.JSONDecodeError as error:
        raise InputError(path, f"is not valid JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get(section), dict):
        raise InputError(path, f"has no '{section}' table")
    return data[section]


def _rules(path):
    return _json(path, "DRC rule values", "drc_rules")


def _devices(path):
    """Device limits of the PCell library, sizes in um."""
    values = {}
    for key, value in _json(path, "PCell technology file", "techParams").items():
        if re.search(r"_(min|max)[WL]$", key):
            try:
                values[key] = round(spice_number(str(value)) * 1e6, 6)
            except ValueError:
                raise InputError(path, f"{key} '{value}' is not a number") from None
    return values


def _contacts(path):
    """{'pc': 15.0, ...} from the contact lines that apply to the variant (), values in milliohm."""
    contacts, applies = {}, False
    for number, line in enumerate(_read(path, "Magic extraction rules").splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if words[:1] == ["variants"]:
            applies = len(words) > 1 and any(name in ("()", "*") for name in "".join(words[1:]).split(","))
        elif words[:1] == ["contact"] and applies:
            if len(words) < 3:
                raise InputError(path, f"line {number}: contact line has no value")
            try:
                contacts[words[1]] = float(words[2]) / 1000
            except ValueError:
                raise InputError(path, f"line {number}: contact {words[1]} value '{words[2]}' is not a number") from None
    if not contacts:
        raise InputError(path, "gives no contact resistance for the default variant")
    return contacts


def _params(text, path, what):
    """name = value pairs of .param lines and + continuations."""
    found = {}
    for line in text.splitlines():
        line = line.split(";", 1)[0].strip()
        if not line.lower().startswith((".param", "+")):
            continue
        body = line[6:] if line.lower().startswith(".param") else line[1:]
        for key, value in re.findall(r"([A-Za-z_]\w*)\s*=\s*(\S+)", body):
            found.setdefault(key.lower(), value)
    if not found:
        raise InputError(path, f"has no parameters of {what}")
    return found


def _section(text, path, start, end):
    match = re.search(rf"^{start}\s*$(.*?)^{end}\s*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise InputError(path, f"has no section '{start.replace(chr(92), '')}'")
    return match.group(1)


def _link(models):
    corners_path = models / "cornerRES.lib"
    model_path = models / "resistors_mod.lib"
    corners = _read(corners_path, "resistor corners")
    model = _read(model_path, "resistor models")

    # Sheet resistance at each res corner
    sheet = {}
    for corner in ("typ", "bcs", "wcs"):
        body = _section(corners, corners_path, rf"\.lib\s+res_{corner}", rf"\.endl\s+res_{corner}")
        value = _params(body, corners_path, f"res_{corner}").get("rsh_rsil")
        if value is None:
            raise InputError(corners_path, f"res_{corner} sets no rsh_rsil")
        sheet[corner] = spice_number(value)

    # Head term and width offset of the subcircuit, temperature terms of its model
    body = _section(model, model_path, r"\.subckt\s+rsil\s+.*?", r"\.ends\s+rsil")
    values = _params(body, model_path, "rsil")
    offset = re.fullmatch(r"w\+([0-9.e+-]+)", values.get("weff", ""))
    card = _params(_section(model, model_path, r"\.model\s+rmod_rsil\s+r3_cmc", r"\.ends\s+rsil"),
                   model_path, "rmod_rsil")
    try:
        return Link(sheet=sheet, head_spec=spice_number(values["rzspec"]),
                    width_offset=spice_number(offset.group(1)),
                    tc1=spice_number(card["tc1"]), tc2=spice_number(card["tc2"]))
    except (KeyError, AttributeError, ValueError):
        raise InputError(model_path, "the rsil model lacks rzspec, weff = w + offset, tc1 or tc2") from None


def _liberty_headers(folder, what):
    """{file: header text} of every Liberty file in a kit folder."""
    files = sorted(folder.glob("*.lib")) if folder.is_dir() else []
    if not files:
        raise InputError(folder, f"holds no Liberty files of the kit's {what}")
    headers = {}
    for path in files:
        try:
            with open(path, "rb") as stream:
                headers[path] = stream.read(HEADER_BYTES).decode("utf-8", errors="replace")
        except OSError as error:
            raise InputError(path, f"the kit's {what} Liberty file cannot be read ({error.strerror})") from None
    return headers


def _liberty_value(path, header, pattern, what):
    match = re.search(pattern, header)
    if match is None:
        raise InputError(path, f"states no {what} in its first {HEADER_BYTES} bytes")
    try:
        return float(match.group(1))
    except ValueError:
        raise InputError(path, f"{what} '{match.group(1)}' is not a number") from None


def _operating(core_folder, io_folder):
    """Nominal core and IO supplies at 25 C and the temperature span, from the Liberty operating conditions."""
    core, temperatures = set(), set()
    for path, header in _liberty_headers(core_folder, "standard-cell").items():
        temperature = _liberty_value(path, header, TEMPERATURE_LINE, "nom_temperature")
        voltage = _liberty_value(path, header, r"nom_voltage\s*:\s*([^;\s]+)\s*;", "nom_voltage")
        temperatures.add(temperature)
        if temperature == NOMINAL_TEMPERATURE:
            core.add(voltage)
    io = set()
    for path, header in _liberty_headers(io_folder, "IO cell").items():
        temperature = _liberty_value(path, header, TEMPERATURE_LINE, "nom_temperature")
        if temperature == NOMINAL_TEMPERATURE:
            io.add(_liberty_value(path, header, r"voltage_map\s*\(\s*iovdd\s*,\s*([^)\s]+)\s*\)", "iovdd"))
    if not core:
        raise InputError(core_folder, f"holds no standard-cell library at {NOMINAL_TEMPERATURE} C")
    if not io:
        raise InputError(io_folder, f"holds no IO cell library at {NOMINAL_TEMPERATURE} C")
    return Operating(core_nominal=tuple(sorted(core)), io_nominal=tuple(sorted(io)),
                     temperature=(min(temperatures), max(temperatures)))
