# Long Monte Carlo of the sense bench

import argparse
import datetime
import io
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from khufusesizer import spec as specification  # noqa: E402
from khufusesizer.benches import runner  # noqa: E402
from khufusesizer.errors import InputError  # noqa: E402
from khufusesizer.output import write_texts  # noqa: E402

CONFIGURATION = "signoff/efuse_otp.toml"
BENCH = "sense"
CELL = "efuse_column_4"
ROW = "sense_margin"

# signoff sim writes to build/signoff/NAME.sim.BENCH, never to the sign-off run's build/signoff/efuse_otp
RUNS = Path("build") / "signoff" / "efuse_otp.sim.sense" / "spec" / BENCH
EXTRACTED = f"Not a sign-off. Extracted netlists; runs in {RUNS.parent}"

FIGURES = ("offset_per_dv", "offset_mv", "developed_mv")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
BROKEN = re.compile(rf"^{BENCH} .* mismatch: \d+ of \d+ runs failed")
BINS = 30
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
WATCHED = ("khufusesizer", "netlists", "sizing", "studies")
COMMAND = "python3 studies/long_monte_carlo/run.py"


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def mean(values):
    return sum(values) / len(values)


def collect(runs, corner, samples):
    """Figures of each sample of one corner under runs, in sample order, refusing a missing sample or figure."""
    runs = Path(runs)
    if not runs.is_dir():
        raise runner.BenchError(runs, f"is no folder, so {corner} has no samples")
    found = {}
    for folder in sorted(runs.iterdir()):
        match = SAMPLE.match(folder.name)
        if match and match.group(1) == corner:
            log = folder / "command.log"
            if not log.is_file():
                raise runner.BenchError(log, "is missing, so the sample gave no figures")
            found[int(match.group(2))] = runner.figures(log.read_text(), log, FIGURES)
    missing = sorted(set(range(1, samples + 1)) - set(found))
    if missing:
        raise runner.BenchError(runs, f"{corner} has no sample {missing[0]} of {samples}")
    return [found[index] for index in range(1, samples + 1)]


def histogram(corners, found, title):
    """PNG bytes of one panel a corner with the histogram of its offsets in mV."""
    # Same bins in every panel
    every = [row["offset_mv"] for corner in corners for row in found[corner]]
    low, high = min(every), max(every) + (min(every) == max(every))
    edges = [low + (high - low) * index / BINS for index in range(BINS + 1)]
    figure, axes = pyplot.subplots(1, len(corners), figsize=(4.2 * len(corners), 3.8), sharex=True,
                                   squeeze=False)
    try:
        for axis, corner in zip(axes[0], corners):
            offsets = [row["offset_mv"] for row in found[corner]]
            axis.hist(offsets, bins=edges, color="tab:blue", edgecolor="white", linewidth=0.5)
            axis.axvline(mean(offsets), color="black", linewidth=1)
            axis.set_title(f"{corner}: {len(offsets)} samples, sigma {sigma(offsets):.2f} mV, "
                           f"mean {mean(offsets):.2f} mV", fontsize=9)
            axis.set_xlabel("offset (mV)")
        axes[0][0].set_ylabel("samples")
        figure.suptitle(title, fontsize=9)
        figure.tight_layout()
        stream = io.BytesIO()
        figure.savefig(stream, format="png", dpi=100, metadata={"Software": None})
    finally:
        pyplot.close(figure)
    image = stream.getvalue()
    if not image.startswith(PNG_SIGNATURE):
        raise runner.BenchError("histogram", "matplotlib wrote no PNG")
    return image


def report(corners, samples, found, seconds, state, command, cores, sizes, image_name, limit):
    """The markdown page of the run."""
    lines = ["# Long Monte Carlo of the sense flip-flop", "",
             "The sense flip-flop sa_dff compares the two bit lines of a column when SAENb falls. Its offset is the "
             "differential at which DOUT changes, and the sense_margin row holds the sigma of that offset over the "
             "least differential that a read develops with the blown link at 2 kohm, so that six sigma stays "
             "below the differential.", "",
             f"Generated, with the histogram {image_name}, by studies/long_monte_carlo/run.py from `{command}` "
             f"on commit {state}, {datetime.date.today().isoformat()}. For each corner it ran "
             f"`signoff sim {CONFIGURATION} {BENCH} --corner CORNER --samples {samples} -j {cores}` on the extracted "
             f"column {CELL}, drawn from the sizes in {sizes}. Sample k has mismatch seed k, and each sample is one "
             "ngspice process with one thread. You run the study with `make mc CORES=N`, which runs N samples at a "
             "time.", "",
             "| Corner | Samples | Sigma of offset over differential | Six sigma against 1 | "
             "Mean of offset over differential | Offset sigma (mV) | Offset mean (mV) | Least differential (mV) | "
             "Run time (min) |", "|---|---|---|---|---|---|---|---|---|"]
    missed = []
    for corner in corners:
        rows = found[corner]
        ratios = [row["offset_per_dv"] for row in rows]
        offsets = [row["offset_mv"] for row in rows]
        if sigma(ratios) > limit:
            missed.append(corner)
        lines.append(f"| {corner} | {len(rows)} | {sigma(ratios):.4f} | {6 * sigma(ratios):.3f} | "
                     f"{mean(ratios):.4f} | {sigma(offsets):.2f} | {mean(offsets):.2f} | "
                     f"{min(row['developed_mv'] for row in rows):.1f} | {seconds[corner] / 60:.1f} |")
    verdict = f"this run misses it at {', '.join(missed)}" if missed else "this run meets it at every corner"
    lines += ["", f"The {ROW} row asks for a sigma of at most {limit} at every corner, and {verdict}. "
              "The run time of a corner is the wall time of its signoff sim, with the extraction of the column.", "",
              f"![Offsets of the run]({image_name})", "",
              "The histogram shows the offset of each sample at each corner, from the same run, with a line at "
              "the mean.", ""]
    return "\n".join(lines)


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise runner.BenchError("git", f"'git {' '.join(arguments)}' exited with {result.returncode}: "
                                       f"{result.stderr.strip()}")
    return result.stdout


def source_state():
    """The commit, and whether the sources under WATCHED hold changes that it lacks."""
    commit = git("log", "-1", "--format=%h").strip()
    changed = git("status", "--porcelain", "--", *WATCHED).strip()
    return commit + (" with uncommitted changes" if changed else "")


def simulate(corner, samples, cores):
    """Run signoff sim for one corner, echoing its output, and return its wall time in seconds."""
    command = ["signoff", "sim", CONFIGURATION, BENCH, "--corner", corner, "--samples", str(samples),
               "-j", str(cores)]
    print(f"mc: {' '.join(command)}", flush=True)
    start = time.monotonic()
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise runner.BenchError("signoff", "is not on PATH") from None
    output = []
    for line in process.stdout:
        print(line, end="", flush=True)
        output.append(line.rstrip("\n"))
    process.wait()
    seconds = time.monotonic() - start

    # A missed row exits 1 with every run sound, and is still reported
    missed = any(line.startswith(f"row {ROW}, missed") for line in output)
    broken = [line for line in output if BROKEN.match(line)]
    if process.returncode != 0 and (process.returncode != 1 or not missed or broken):
        raise runner.BenchError("signoff sim", f"'{' '.join(command)}' exited with {process.returncode}"
                                + (f": {broken[0]}" if broken else ""))
    if EXTRACTED not in output:
        raise runner.BenchError("signoff sim", f"'{' '.join(command)}' did not say '{EXTRACTED}', so its runs "
                                               "are not those of the extracted column in that folder")
    print(f"mc: {corner} took {seconds / 60:.1f} min", flush=True)
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the sense bench with many samples and report its sigma")
    parser.add_argument("--samples", type=int, default=500)
    parser.add_argument("--cores", type=int, default=2, help="runs at a time, passed to signoff sim as -j")
    parser.add_argument("--spec", default="spec/efuse_otp_4x8.yaml")
    parser.add_argument("--out", default="doc/sense_monte_carlo.md")
    parser.add_argument("--figure", default="doc/sense_monte_carlo_offsets.png")
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        print("error: --samples must be at least 2", file=sys.stderr)
        return 2
    if arguments.cores < 1:
        print("error: --cores must be at least 1", file=sys.stderr)
        return 2
    command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])
    out, figure = ROOT / arguments.out, ROOT / arguments.figure
    if figure.parent != out.parent:
        print(f"error: {arguments.figure}: must lie in the folder of {arguments.out}, which links it",
              file=sys.stderr)
        return 2
    try:
        spec = specification.load(ROOT / arguments.spec)
        row = next((row for row in spec.limits if row.name == ROW), None)
        if row is None:
            raise InputError(arguments.spec, f"has no {ROW} row")
        if row.max is None:
            raise InputError(arguments.spec, f"the {ROW} row has no max")
        sizes = Path("sizing") / f"{Path(arguments.spec).stem}.sizes.yaml"
        if not (ROOT / sizes).is_file():
            raise InputError(sizes, "is missing, so the layout has no sizes")
        corners = list(row.corners or [corner.name for corner in spec.corners])
        state = source_state()
        print(f"mc: {arguments.samples} samples at {', '.join(corners)} on commit {state}, "
              f"{arguments.cores} runs at a time", flush=True)

        # One signoff sim a corner, collected before the next one empties the folder
        found, seconds = {}, {}
        for corner in corners:
            seconds[corner] = simulate(corner, arguments.samples, arguments.cores)
            found[corner] = collect(ROOT / RUNS, corner, arguments.samples)
            print(f"mc: collected {len(found[corner])} samples of {corner} from {RUNS}", flush=True)

        title = (f"Sense flip-flop offset, {arguments.samples} samples a corner on the extracted {CELL}, "
                 f"commit {state}, from studies/long_monte_carlo/run.py")
        image = histogram(corners, found, title)
        text = report(corners, arguments.samples, found, seconds, state, command, arguments.cores, sizes,
                      figure.name, row.max)
        write_texts({figure: image, out: text})
    except (runner.BenchError, InputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"mc: wrote {arguments.out} and {arguments.figure}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
