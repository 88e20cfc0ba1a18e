# Sizer command

import sys
from pathlib import Path

from .. import sizes as sizes_file
from .. import spec as spec_file
from ..benches.runner import BenchError
from ..errors import InputError
from . import search, write

# Exit status when no point meets every limit
UNMET = 2


def add_arguments(parser):
    parser.add_argument("spec")
    parser.add_argument("--base", help="sizes of every device that the read path does not vary "
                                       "(sizing/NAME.sizes.yaml when not given)")
    parser.add_argument("--out", help="sizes file to write (build/NAME/NAME.sizes.yaml when not given)")
    parser.add_argument("--work", help="folder of the trials' runs (build/NAME/size when not given)")
    parser.add_argument("--seed", type=int, default=search.SEED)
    parser.add_argument("--search-trials", type=int, default=search.SEARCH_TRIALS)
    parser.add_argument("--refinement", type=int, default=search.REFINEMENT_EVALUATIONS)
    parser.add_argument("--cores", type=int, help="corners simulated at once (the cores this process may use "
                                                  "when not given)")


def run(arguments, echo=print):
    """Size the read path of a specification; return 0, or UNMET with nothing written."""
    specification = spec_file.load(arguments.spec)
    name = specification.name
    base_path = Path(arguments.base or Path("sizing") / f"{name}{sizes_file.SUFFIX}")
    out = Path(arguments.out or Path("build") / name / f"{name}{sizes_file.SUFFIX}")
    work = Path(arguments.work or Path("build") / name / "size")
    for option, value in (("--search-trials", arguments.search_trials), ("--refinement", arguments.refinement)):
        if value < 0:
            raise InputError("size", f"{option} must be 0 or more, not {value}")
    if arguments.search_trials < 1:
        raise InputError("size", "--search-trials must be at least 1, because the first trial is the base point")
    if arguments.cores is not None and arguments.cores < 1:
        raise InputError("size", f"--cores must be at least 1, not {arguments.cores}")
    if out.name != f"{name}{sizes_file.SUFFIX}":
        raise InputError(out, f"must be named {name}{sizes_file.SUFFIX}, the sizes of {name}")

    # Base sizes of the same specification
    if not base_path.is_file():
        raise InputError(base_path, f"cannot be read, and the sizer takes every device that it does not vary from "
                                    f"these sizes of {name}")
    base, base_specification = sizes_file.load_with_specification(base_path)
    if base_specification.path.resolve() != Path(arguments.spec).resolve():
        raise InputError(base_path, f"sizes {base_specification.path}, not {arguments.spec}")

    # Search, with no earlier output left to be mistaken for this run's
    out.unlink(missing_ok=True)
    sizer = search.Sizer(specification, base, base_path, work, arguments.cores or search.cores(), arguments.seed,
                         arguments.search_trials, arguments.refinement, echo=echo)
    best = sizer.run()
    summary(sizer, best, echo)
    if best.error:
        echo(f"size: every trial failed; the first: {sizer.results[0].error}")
        return UNMET
    missed = [judgement for judgement in best.judgements if not judgement.met]
    if missed:
        for judgement in missed:
            echo(f"size: no point meets every limit; the best, trial {best.number}, misses {judgement.row}: "
                 f"{judgement.figure} {judgement.value:.4g} at {judgement.corner} against {judgement.side} "
                 f"{judgement.limit:g}")
        for row in dict.fromkeys(judgement.row for judgement in missed):
            number, reached = closest(sizer, row)
            echo(f"size: {row}: the closest any trial came is {reached.value:.4g} at {reached.corner} "
                 f"(trial {number}), against {reached.side} {reached.limit:g}")
        echo(f"size: nothing written; {out} does not exist")
        return UNMET
    write.write(sizer, best, out)
    unmet = [judgement for judgement in best.judgements if not judgement.band_met]
    for judgement in unmet:
        echo(f"size: guard band unmet: {judgement.row} {judgement.figure} {judgement.value:.4g} at "
             f"{judgement.corner}, aim {judgement.aim:g}, limit {judgement.limit:g}")
    echo(f"size: wrote {out} (trial {best.number}, every limit met, "
         f"{'every guard band met' if not unmet else f'{len(unmet)} guard band(s) unmet'})")
    return 0


def closest(sizer, row):
    """(trial, judgement) of a row that lies least past its limit over every trial that ran."""
    found = [(result.number, judgement) for result in sizer.results if not result.error and not result.same_as
             for judgement in result.judgements if judgement.row == row]

    def excess(item):
        judgement = item[1]
        return judgement.value - judgement.limit if judgement.side == "max" else judgement.limit - judgement.value
    return min(found, key=excess)


def summary(sizer, best, echo):
    """Print the best point and each row's trial figure at each corner."""
    if best.error:
        return
    echo(f"size: best point, trial {best.number} ({best.phase}), area {best.area_um2:.0f} um2, read current "
         f"{best.current_ua:.1f} uA")
    for name, value in best.point.items():
        echo(f"  {name} = {value:g}")
    for judgement in best.judgements:
        values = ", ".join(f"{corner} {best.figures[corner][judgement.figure]:.4g}"
                           for corner in write.judge_corners(sizer, judgement.row))
        echo(f"  {judgement.row}: {values}; worst {judgement.value:.4g} at {judgement.corner}, {judgement.side} "
             f"{judgement.limit:g}, aim {judgement.aim:g}, limit {'met' if judgement.met else 'missed'}, guard band "
             f"{'met' if judgement.band_met else 'unmet'}")


def main(arguments):
    try:
        return run(arguments)
    except (InputError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return UNMET
