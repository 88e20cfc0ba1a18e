# Column bench deck

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import cells, kit
from ..errors import InputError
from ..output import read_text
from .links import on_net, replace_link
from .netlists import flatten, merge_parallel, subcircuits
from .runner import BenchError, number

# Read sequence, ns from the start of each read, edges of 100 ps.
# RWL rises 1 ns after PRECHARGE, and the load turns on as PRECHARGE falls.
EDGE = 0.1
PRECHARGE_RISE = 0.5
RWL_RISE = 1.5
PRECHARGE_FALL = 2.5
DEVELOP = 10.0
SAEN_FALL = PRECHARGE_FALL + DEVELOP
READ_END = SAEN_FALL + 2.5
SAMPLE_AFTER_FALL = SAEN_FALL + 2.0
SAMPLE_AFTER_RISE = 19.5
PERIOD = 20.0
SETTLE_WINDOW = 5.0

# Two reads a run: row 0, then the last row, which lies farthest from the loads
FIRST, SECOND = 0.0, PERIOD
STOP = 2 * PERIOD

# Wire capacitance of one bit cell on BL and on BLb, fF: the sum of Magic's capacitances on the net in the
# extracted efuse_bitcell, which make study prints and holds to this value within 2%. A schematic column gets it
# times its rows on each bit line.
BITCELL_BL_WIRE_FF = 3.08

# Planned pull-down of each of PD and PDb in pd_driver, gate at VIO
PULL_DOWN = "sg13_hv_nmos w=20u l=0.45u ng=2"

# An extracted rsil, whose head term the model drops
POSTSIM = re.compile(r"^x\S*\s.*\srsil\s.*\bpostsim\s*=\s*1\b", re.IGNORECASE | re.MULTILINE)

# Links held fully blown, and the common values
BLOWN_OHM = 1e6
INTACT_OHM = 200.0
LOW_INTACT_OHM = 50.0
SENSED_BLOWN_OHM = 2000.0


# Prefix of the zero-volt source and node in series with each link
PROBE = "link_"


@dataclass
class Column:
    """A column netlist flattened for the benches, with every link a resistor set by a parameter."""

    name: str
    rows: int
    lines: list
    links: dict
    schematic: bool
    heads: float = 0.0

    def parameter(self, row, side):
        return f"r{side}{row}"

    def current(self, parameter):
        """The ngspice vector of a link's current, positive from PD or PDb into the cell."""
        return f"i(V{PROBE}{parameter})"


def load(path, cell_name=None, merge=True):
    """Flatten the column of a netlist file and rewrite each link as a resistor of parameter rSIDEROW.

    With 'merge', parallel fingers become one device each, which halves the devices of an extracted column.
    """
    path = Path(path)
    text = read_text(path, "column netlist")
    found = subcircuits(text, path)
    names = [name for name in found if cells.efuse_column.PATTERN.match(name)]
    if cell_name is None:
        if len(names) != 1:
            raise BenchError(path, f"holds {len(names)} column subcircuits, expected 1")
        cell_name = names[0]
    column = cells.get(cell_name, path)
    ports, lines = flatten(text, cell_name, path)
    if merge:
        lines = merge_parallel(lines)
    if [port.lower() for port in ports] != [port.lower() for port in column.PORTS]:
        raise BenchError(path, f"{cell_name} has ports {' '.join(ports)}, expected {' '.join(column.PORTS)}")

    # One resistor for each link, found by the row's own N or NB net. Magic gives each head contact a resistor of
    # its own, so an extracted link's resistor is set that much lower to measure its value from Metal1 to Metal1.
    # A zero-volt source in series at the N side carries the link's current, whatever the resistor is set to.
    flat = "\n".join(lines) + "\n"
    extracted = bool(POSTSIM.search(flat))
    heads = 2 * kit.load().contacts["pc"] if extracted else 0.0
    links = {}
    for row in range(column.rows):
        for side, net in (("bl", "N"), ("blb", "NB")):
            parameter = f"r{side}{row}"
            value = f"{{{parameter}-{number(heads)}}}" if extracted else f"{{{parameter}}}"
            node = f"Xrow{row}_{net}"
            flat = replace_link(flat, node, value, path)
            lines = flat.splitlines()
            index = next(index for index, line in enumerate(lines) if line.endswith(value))
            name, plus, minus = lines[index].split()[:3]
            if on_net(plus, node):
                plus, minus = minus, plus
            probe = f"{PROBE}{parameter}"
            lines[index:index + 1] = [f"{name} {plus} {probe} {value}", f"V{probe} {probe} {minus} 0"]
            flat = "\n".join(lines) + "\n"
            links[parameter] = (plus, minus)
    return Column(cell_name, column.rows, flat.splitlines(), links, "efuse_bitcell" in found, heads)


def sources(column, offset=None):
    """Supplies, control lines and the PD pull-downs of a column under test, with two reads a run.

    'offset' holds the lines that drive SAENb and the forced bit lines while the flip-flop is tested alone.
    """
    last = column.rows - 1
    lines = supplies()

    # Control lines; 'read' is 0 while the sense flip-flop is tested alone, and 'test' selects the test load
    lines.append("* Control lines, two reads a run")
    lines.append(f"Vpre PRECHARGE 0 PWL({pulses(PRECHARGE_RISE, PRECHARGE_FALL, '0', '{vdd*read}')})")
    lines.append(f"Vrwl0 RWL[0] 0 PWL({pulses(RWL_RISE, READ_END, '0', '{vdd*read}', (FIRST,))})")
    lines.append(f"Vrwl{last} RWL[{last}] 0 PWL({pulses(RWL_RISE, READ_END, '0', '{vdd*read}', (SECOND,))})")
    lines += [f"Vrwl{row} RWL[{row}] 0 0" for row in range(1, last)]
    lines += [f"Vwwl{row} WWL[{row}] 0 0" for row in range(column.rows)]
    lines.append(f"Vnormal LOADb_NORMAL 0 PWL({pulses(PRECHARGE_FALL, READ_END, '{vdd}', '{vdd*(1-read*(1-test))}')})")
    lines.append(f"Vtest LOADb_TEST 0 PWL({pulses(PRECHARGE_FALL, READ_END, '{vdd}', '{vdd*(1-read*test)}')})")
    lines.append(f"Vsaen SAEN_READ 0 PWL({pulses(SAEN_FALL, READ_END, '{vdd}', '{vdd*(1-read)}')})")
    lines.append("")

    # Sense flip-flop alone, bit lines forced through 1 ohm while 'force' is 1
    idle = ["Vsaen_alone SAENb SAEN_READ 0", "Vforce FORCE_BL 0 0", "Vforceb FORCE_BLb 0 0"]
    lines += ["* Sense flip-flop tested alone", *(offset or idle),
              "Rforce FORCE_BL BL {force*1+(1-force)*1e12}", "Rforceb FORCE_BLb BLb {force*1+(1-force)*1e12}",
              "Cdout DOUT 0 5f", ""]

    # Bit-line wire of a schematic column
    if column.schematic:
        wire = BITCELL_BL_WIRE_FF * column.rows
        lines += [f"* Bit-line wire of {column.rows} extracted bit cells, {BITCELL_BL_WIRE_FF:g} fF each, "
                  "until the column is drawn",
                  f"Cwire BL 0 {wire:g}f", f"Cwireb BLb 0 {wire:g}f", ""]
    return lines


def supplies(vdd="{vdd}", vio="{vio}"):
    """Supplies of a column under test, and PD and PDb returned through the planned pd_driver pull-downs."""
    return ["* Supplies", f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0", f"Vvio VIO 0 {vio}", "",
            "* PD and PDb return through pd_driver pull-downs",
            f"XMPD PD VIO 0 0 {PULL_DOWN}", f"XMPDb PDb VIO 0 0 {PULL_DOWN}", ""]


def pulses(rise, fall, rest, active, reads=(FIRST, SECOND)):
    """PWL points that leave 'rest' for 'active' from 'rise' to 'fall' in each listed read."""
    points = [f"0 {rest}"]
    for start in reads:
        points += [f"{number(start + rise)}n {rest}", f"{number(start + rise + EDGE)}n {active}",
                   f"{number(start + fall)}n {active}", f"{number(start + fall + EDGE)}n {rest}"]
    return " ".join(points)


def settings(column, values):
    """Every parameter of the deck: each link at INTACT_OHM and the switches at a read, unless given.

    A run sets them all, because alterparam keeps a value until it is set again.
    """
    every = {column.parameter(row, side): INTACT_OHM for row in range(column.rows) for side in ("bl", "blb")}
    every.update({"read": 1, "test": 0, "force": 0, "vcommon": 0, "vprime": 0, "vdiff": 0})
    unknown = sorted(set(values) - set(every))
    if unknown:
        raise BenchError("column bench", f"sets unknown parameter {unknown[0]}")
    every.update(values)
    return every


def parameters(column, values):
    """The .param line of the deck."""
    return ".param " + " ".join(f"{name}={number(value)}" for name, value in settings(column, values).items())


def deck(title, header, column, values, control, offset=None):
    """The whole deck: title, corner header, column, sources, parameters and control lines."""
    lines = [title, header.rstrip("\n"), parameters(column, values), "", f"* {column.name}, flattened",
             *column.lines, "", *sources(column, offset), ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def alter(values):
    """Control lines that set parameters; a reset must follow."""
    return [f"alterparam {name} = {number(value)}" for name, value in values.items()]


def inputs():
    """The netlist, header, folder, supplies and seed that signoff gives a command bench."""
    missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise BenchError("environment", f"{missing[0]} is not set; signoff sets it for a command bench")
    header_path = Path(os.environ["SIGNOFF_HEADER"])
    try:
        header = header_path.read_text()
    except OSError as error:
        raise BenchError(header_path, f"cannot be read ({error.strerror})") from None
    if not re.search(r"^\s*\.lib\s", header, re.MULTILINE):
        raise BenchError(header_path, "holds no .lib line, so it is no corner header")
    seed = os.environ.get("SIGNOFF_SEED") or "0"
    if not seed.isdigit():
        raise BenchError("environment", f"SIGNOFF_SEED is '{seed}', not a whole number")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError("environment", f"SIGNOFF_VDD is '{os.environ['SIGNOFF_VDD']}', not a number") from None
    return Path(os.environ["SIGNOFF_NETLIST"]), header, Path(os.environ["SIGNOFF_DIR"]), vdd, int(seed)


def command(measure, folder_name, figures):
    """Run a column bench as a signoff command: print its figures, or one error line and return 2."""
    try:
        netlist, header, folder, vdd, seed = inputs()
        results = measure(netlist, header, folder / folder_name, vdd, seed)
    except (BenchError, InputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name in figures:
        print(f"{name} = {results[name]:.6g}")
    return 0
