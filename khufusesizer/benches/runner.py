# Bench runner

import datetime
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .. import kit as kit_data
from ..errors import InputError

TIMEOUT = 300
SEED = 1

# Corner libraries of the kit, each with the prefix of its sections
LIBRARIES = (("cornerMOSlv.lib", "mos"), ("cornerMOShv.lib", "mos"), ("cornerRES.lib", "res"))

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)\s*$")
NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
PROBLEM = re.compile(r"^\s*(?:error|fatal)\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)
HEADER_CARD = re.compile(r"^\s*(?:\.lib\s+\S*corner(?:MOSlv|MOShv|RES)\.lib\b|\.temp\b|\.param\s+(?:vdd|vio)\s*=)",
                         re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    """A deck, run or log that gave no trustworthy figures, reported with its file."""

    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}")
        self.path = path
        self.reason = reason


def number(value):
    return f"{value:.12g}"


def header(corner, title, mismatch=False, seed=SEED):
    """Title line, corner libraries, rshunt, temperature and supplies of a deck at a corner."""
    sections = {
        "mos": f"mos_{corner.process}_mismatch" if mismatch else f"mos_{corner.process}",
        "res": f"res_{corner.res or 'typ'}",
    }
    lines = [" ".join(title.split()) or "bench"]
    lines += [f".lib {library} {sections[kind]}" for library, kind in LIBRARIES]

    # Shunt the floating rsil bodies and fix the mismatch seed
    lines.append(".option rshunt=1e12")
    if mismatch:
        lines.append(f".option seed={seed}")
    lines += [f".temp {number(corner.temp)}", f".param vdd={number(corner.vdd)} vio={number(corner.vio)}"]
    return "\n".join(lines) + "\n"


def deck(corner, body, title, mismatch=False, source=None):
    """A whole deck: the corner's header, the body, and .end if the body lacks it."""
    for index, line in enumerate(body.splitlines(), start=1):
        if HEADER_CARD.match(line):
            raise BenchError(source or title, f"line {index}: '{line.strip()}' is set by the bench runner "
                                              "from the corner")
    text = header(corner, title, mismatch) + body.rstrip("\n") + "\n"
    if not END.search(body):
        text += ".end\n"
    return text


def figures(text, path, expected=(), prefix=""):
    """Figures printed as 'name = number' in a log, checked against the expected names.

    With a prefix, only lines that begin with it are read, so ngspice's own measure lines are left out.
    """
    found = {}
    for index, line in enumerate(text.splitlines(), start=1):
        if prefix and not line.startswith(prefix):
            continue
        match = FIGURE.match(line[len(prefix):])
        if match is None:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(path, f"line {index}: figure {name} is printed twice")
        found[name] = _value(path, index, name, value)
    missing = [name for name in expected if name not in found]
    if missing:
        raise BenchError(path, f"figure {missing[0]} is missing")
    return found


def _value(path, index, name, text):
    if not text:
        raise BenchError(path, f"line {index}: figure {name} has no value")
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is not None and not math.isfinite(value):
        raise BenchError(path, f"line {index}: figure {name} is {text}, not a finite number")
    if value is None or not NUMBER.match(text):
        raise BenchError(path, f"line {index}: figure {name} reads '{text}', which is not a number")
    return value


def run(text, folder, expected=(), files=None, timeout=TIMEOUT, prefix=""):
    """Run a deck with ngspice in a new folder of its own and return its figures by name."""
    # Check the tool and the inputs before making the folder
    folder = Path(folder)
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice", "is not on PATH")
    kit = kit_data.load()
    spiceinit = kit.spiceinit.read_text()
    files = files or {}
    for content in files.values():
        if isinstance(content, Path) and not content.is_file():
            raise BenchError(content, "file not found")

    # Make the run folder
    try:
        folder.mkdir(parents=True)
    except FileExistsError:
        raise BenchError(folder, "already exists, and each run needs a folder of its own") from None
    deck_path = folder / f"{folder.name}.spice"
    log_path = folder / f"{folder.name}.log"

    # Write the deck and the files it includes
    deck_path.write_text(text)
    for name, content in files.items():
        if isinstance(content, Path):
            shutil.copy(content, folder / name)
        else:
            (folder / name).write_text(content)

    # Copy the kit's start-up file and hold ngspice to one thread.
    # ngspice runs two threads unless num_threads is set before it reads the circuit, whatever
    # OMP_NUM_THREADS says, so the setting goes here rather than in each deck's control section.
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")

    # Run in batch
    environment = dict(os.environ, PDK=kit.name, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdin=subprocess.DEVNULL,
                                    stdout=log, stderr=subprocess.STDOUT, env=environment, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(deck_path, f"ngspice did not finish within {timeout:g} s") from None
    log_text = log_path.read_text(errors="replace")

    # Refuse a failed run
    problems = [line.strip() for line in log_text.splitlines() if PROBLEM.search(line)]
    if result.returncode != 0:
        detail = f" after '{problems[0]}'" if problems else ""
        raise BenchError(deck_path, f"ngspice exited with {result.returncode}{detail} (log {log_path.name})")
    if problems:
        raise BenchError(deck_path, f"ngspice reported '{problems[0]}' (log {log_path.name})")
    return figures(log_text, log_path, expected, prefix)


def simulate(corner, body, folder, title, expected=(), files=None, mismatch=False, timeout=TIMEOUT, source=None):
    """Run a deck body at a corner in a new folder and return its figures by name."""
    return run(deck(corner, body, title, mismatch, source), folder, expected, files, timeout)


def report(title, work):
    """Print a dated title, run a study and print its figures; return 2 on bad input or a failed run."""
    print(f"{title}, {datetime.date.today().isoformat()}")
    try:
        results = work()
    except (InputError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in results:
        print(f"{name} = {value:g}")
    return 0
