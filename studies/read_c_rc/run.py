# Read figures on the c and the rc extraction of the column

import argparse
import datetime
import os
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from khufusesizer import spec as specification  # noqa: E402
from khufusesizer.benches import read, runner  # noqa: E402
from khufusesizer.benches.runner import BenchError  # noqa: E402
from khufusesizer.errors import InputError  # noqa: E402
from khufusesizer.output import write_text  # noqa: E402

COMMAND = "python3 studies/read_c_rc/run.py"
CONFIGURATION = ROOT / "signoff" / "efuse_otp.toml"
SPEC = ROOT / "spec" / "efuse_otp_4x8.yaml"
CELL = "efuse_column_4"
KINDS = ("c", "rc")
WORKERS = 2
SEED = 0

# Each figure at the corner where its row lies closest to its limit, one run a corner giving all three
FIGURES = {"rsense_normal_ohm": "slow", "rsense_ratio": "fast", "peak_link_current_ua": "fast"}
CORNERS = tuple(dict.fromkeys(FIGURES.values()))
DIGITS = {"rsense_normal_ohm": 1, "rsense_ratio": 3, "peak_link_current_ua": 2}


def rc_configuration(folder):
    """A copy of the sign-off configuration in folder, in which the column is extracted with resistance.

    The include of the locked limits stays as it is, because signoff reads it from the project's root.
    """
    text = CONFIGURATION.read_text()
    blocks = text.split("\n[[")
    entries = [index for index, block in enumerate(blocks)
               if block.startswith("cell]]") and f'\nname = "{CELL}"\n' in block]
    if len(entries) != 1:
        raise InputError(CONFIGURATION, f"{len(entries)} [[cell]] entries name {CELL}, expected 1")
    block = blocks[entries[0]]
    if block.count('\nparasitics = "c"\n') != 1:
        raise InputError(CONFIGURATION, f'the [[cell]] entry of {CELL} has no line parasitics = "c"')
    blocks[entries[0]] = block.replace('\nparasitics = "c"\n', '\nparasitics = "rc"\n')
    copy = Path(folder) / CONFIGURATION.name
    copy.write_text("\n[[".join(blocks))

    # Nothing else differs
    original, changed = tomllib.loads(text), tomllib.loads(copy.read_text())
    for entry in changed["cell"]:
        if entry["name"] == CELL:
            entry["parasitics"] = "c"
    if changed != original:
        raise InputError(copy, f"differs from {CONFIGURATION} in more than the parasitics of {CELL}")
    return copy


def run_command(command):
    """Run a command in the project's root, or raise BenchError with the end of its output."""
    print(f"read c rc: {' '.join(command)}", flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(command[0], "is not on PATH") from None
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip().splitlines()
        raise BenchError(command[0], f"'{' '.join(command)}' exited with {result.returncode}: "
                                     + " | ".join(output[-6:]))
    return result.stdout


def extract(configuration, folder):
    """The column's Magic netlist, written to folder with signoff's logs beside it."""
    run_command(["signoff", "extract", str(configuration), CELL, "--out", str(folder / "logs"), "--to", str(folder)])
    return folder / f"{CELL}.spice"


def source_state():
    """The commit, and whether khufusesizer/ or studies/ hold changes that it lacks."""
    commit = run_command(["git", "log", "-1", "--format=%h"]).strip()
    changed = run_command(["git", "status", "--porcelain", "--", "khufusesizer", "studies"]).strip()
    return commit + (" with uncommitted changes" if changed else "")


def study(folder):
    """Figures and seconds of each read bench run, by (extraction, corner)."""
    run_command(["make", "--no-print-directory", "gds"])
    netlists = {"c": extract(CONFIGURATION, folder / "c"), "rc": extract(rc_configuration(folder), folder / "rc")}
    spec = specification.load(SPEC)
    corners = {name: spec.corner(name, "the study") for name in CORNERS}

    # One read bench a worker, each in its own folder
    def measure(job):
        kind, name = job
        corner = corners[name]
        print(f"read c rc: read bench at {name} on the {kind} extraction", flush=True)
        start = time.monotonic()
        found = read.measure(netlists[kind], runner.header(corner, f"* {name}"), folder / f"read_{kind}_{name}",
                             corner.vdd, SEED)
        seconds = time.monotonic() - start
        print(f"read c rc: {kind} at {name} took {seconds:.0f} s", flush=True)
        return found, seconds

    jobs = [(kind, name) for kind in reversed(KINDS) for name in CORNERS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(zip(jobs, pool.map(measure, jobs)))


def difference(results, figure):
    corner = FIGURES[figure]
    c, rc = (results[(kind, corner)][0][figure] for kind in KINDS)
    return c, rc, (rc - c) / c


def report(results, state, cores):
    """The markdown page of the study."""
    lines = ["# Read figures on the c and the rc extraction", "",
             f"Generated by studies/read_c_rc/run.py from `{COMMAND}` on commit {state}, "
             f"{datetime.date.today().isoformat()}, with {cores} cores available.", "",
             f"The study extracts {CELL} with `signoff extract` twice, with capacitance only as the sign-off "
             f"configuration does and with resistance and capacitance from a copy of it, and runs the read bench "
             f"once at {' and once at '.join(CORNERS)} on each, {WORKERS} runs at a time with one ngspice thread "
             "each. Each figure is shown at the corner where its row lies closest to its limit. The tt corner "
             "was not run.", "",
             "| Figure | Corner | c | rc | rc against c |", "|---|---|---|---|---|"]
    for figure, corner in FIGURES.items():
        c, rc, relative = difference(results, figure)
        digits = DIGITS[figure]
        lines.append(f"| read.{figure} | {corner} | {c:.{digits}f} | {rc:.{digits}f} | {100 * relative:+.2f}% |")
    lines += ["", "| Corner | c run (s) | rc run (s) | rc over c |", "|---|---|---|---|"]
    for corner in CORNERS:
        c, rc = (results[(kind, corner)][1] for kind in KINDS)
        lines.append(f"| {corner} | {c:.0f} | {rc:.0f} | {rc / c:.1f} |")
    return "\n".join(lines + [""])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The read figures on the c and the rc extraction of the column.")
    parser.add_argument("--out", default="doc/read_c_rc.md")
    options = parser.parse_args(arguments)
    cores = len(os.sched_getaffinity(0))
    print(f"read c rc study, {datetime.date.today().isoformat()}, {cores} cores available", flush=True)
    try:
        state = source_state()
        with tempfile.TemporaryDirectory(prefix="read_c_rc.") as temporary:
            results = study(Path(temporary))
    except (InputError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Pairs and run times
    for figure, corner in FIGURES.items():
        c, rc, relative = difference(results, figure)
        print(f"read.{figure} at {corner}: c {c:.6g}, rc {rc:.6g}, {100 * relative:+.2f}%")
    for corner in CORNERS:
        c, rc = (results[(kind, corner)][1] for kind in KINDS)
        print(f"run time at {corner}: c {c:.0f} s, rc {rc:.0f} s, {rc / c:.1f} times")
    write_text(ROOT / options.out, report(results, state, cores))
    print(f"read c rc: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
