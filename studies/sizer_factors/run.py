# Starting factors of the read path's trials

import argparse
import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from khufusesizer.netlist import column as column_text  # noqa: E402
from khufusesizer import sizes as sizes_file  # noqa: E402
from khufusesizer.benches import column as bench  # noqa: E402
from khufusesizer.benches import read, runner, sense  # noqa: E402
from khufusesizer.benches.runner import BenchError  # noqa: E402
from khufusesizer.errors import InputError  # noqa: E402
from khufusesizer.sizer import trial  # noqa: E402

SEEDS = range(1, 49)


def column_netlist(sizes, folder, rows):
    """The schematic column of loaded sizes in one file, as signoff hands a netlist to a bench."""
    path = folder / "cells.spice"
    path.write_text(column_text(sizes, rows, str(path)))
    return path


def measure(folder, cores, points):
    """Bench and trial peaks at fast, and the sense bench's offset sigma over SEEDS at tt, on the schematic column.

    'points' is a list of (name, sizes path); the first is the one the factors are measured on.
    """
    results = {}
    for name, path in points:
        sizes, specification = sizes_file.load_with_specification(path)
        fast, typical = specification.corner("fast", "the study"), specification.corner("tt", "the study")
        work = folder / name
        work.mkdir(parents=True)
        netlist = column_netlist(sizes, work, specification.rows)
        column = bench.load(netlist)

        def sample(seed):
            header = runner.header(typical, "* tt", mismatch=True, seed=seed)
            return sense.measure(netlist, header, work / f"seed{seed}", typical.vdd, seed)["offset_mv"]

        print(f"study: {name}: read bench and trial at fast, sense bench over seeds {SEEDS[0]} to {SEEDS[-1]} at tt, "
              f"{cores} at a time", flush=True)
        with ThreadPoolExecutor(max_workers=cores) as pool:
            bench_peak = pool.submit(read.measure, netlist, runner.header(fast, "* fast"), work / "read_fast",
                                     fast.vdd, 0)
            trial_peak = pool.submit(trial.run, column, fast, work / "trial_fast", f"trial of {name} at fast")
            offsets = list(pool.map(sample, SEEDS))
        pair = trial.pair_sigma(*(sizes["sa_dff"]["MP2"][key] for key in ("model", "w_um", "l_um")), "tt") * 1000
        results[name] = {"bench_peak_ua": bench_peak.result()["peak_link_current_ua"],
                         "trial_peak_ua": trial_peak.result()["peak_ua"],
                         "offset_sigma_mv": statistics.stdev(offsets), "pair_mv": pair}
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="new folder for the runs")
    parser.add_argument("--sizes", default=str(ROOT / "sizing" / "efuse_otp_4x8.sizes.yaml"))
    parser.add_argument("--compare", help="a second sizes file, at which the estimate is checked")
    parser.add_argument("--cores", type=int, default=2)
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    if folder.exists():
        print(f"error: {folder}: already exists, and the study needs a new folder", file=sys.stderr)
        return 2
    points = [("base", arguments.sizes)] + ([("compare", arguments.compare)] if arguments.compare else [])
    try:
        results = measure(folder, arguments.cores, points)
    except (InputError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    base = results["base"]
    rest = math.sqrt(base["offset_sigma_mv"] ** 2 - base["pair_mv"] ** 2)
    for name, values in results.items():
        for key, value in values.items():
            print(f"{name}.{key} = {value:.6g}")
    print(f"kickback = {base['bench_peak_ua'] / base['trial_peak_ua']:.6g}")
    print(f"latch_mv = {rest:.6g}")
    if "compare" in results:
        estimate = math.hypot(results["compare"]["pair_mv"], rest)
        print(f"compare.offset_estimate_mv = {estimate:.6g}")
        print(f"compare.offset_sigma_over_estimate = {results['compare']['offset_sigma_mv'] / estimate:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
