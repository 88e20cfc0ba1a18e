# Read path search

import math
import os
import shutil
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import optuna
from scipy import optimize

from .. import kit as kit_data
from ..benches import column as bench
from ..benches.runner import BenchError
from ..errors import InputError
from ..netlist import column as column_text
from . import area, judge, trial, variables

SEED = 1

# Points the search asks for at a time, so that their corners share the cores. It is fixed, never taken from the
# cores, so that every machine writes the same file.
BATCH = 2
SEARCH_TRIALS = 48
REFINEMENT_EVALUATIONS = 24

# Figures that the read path's trials estimate; rows of other figures are left to their own benches
ESTIMATED = ("read.rsense_normal_ohm", "read.rsense_ratio", "read.peak_link_current_ua", "sense.offset_per_dv",
             "access.rd_to_dout_ns", "pattern.bit_errors")

# Weights that fold the ranking into one number for the optimisers. A missed limit outweighs any shortfall, a
# shortfall any change of area, and area any change of read current, for points within the bounds.
MISSED = 1000.0
FAILED = 2000.0
LARGEST_SHORTFALL = 100.0
AREA_WEIGHT = 1e-3
CURRENT_WEIGHT = 1e-6

# First step of the refinement along each variable, as a fraction of its log range
SIMPLEX_STEP = 0.05


@dataclass
class Result:
    """One trial: its snapped point and sizes, its figures at each corner, and how it ranks."""

    number: int
    phase: str
    point: dict
    sizes: dict = None
    figures: dict = field(default_factory=dict)
    judgements: list = field(default_factory=list)
    area_um2: float = math.inf
    current_ua: float = math.inf
    error: str = None
    same_as: int = None

    @property
    def key(self):
        if self.error:
            return (2, math.inf, math.inf, math.inf)
        return judge.key(self.judgements, (self.area_um2, self.current_ua))

    @property
    def met(self):
        return not self.error and all(judgement.met for judgement in self.judgements)


class Exhausted(Exception):
    """The refinement has used its evaluations."""


class Sizer:
    """Sizes the read path of a specification from base sizes, one trial a point."""

    def __init__(self, specification, base, base_path, folder, cores, seed=SEED, search_trials=SEARCH_TRIALS,
                 refinement=REFINEMENT_EVALUATIONS, factors=None, echo=print):
        self.specification = specification
        self.base = base
        self.base_path = Path(base_path)
        self.folder = Path(folder)
        self.cores = cores
        self.seed = seed
        self.search_trials = search_trials
        self.refinement = refinement
        self.echo = echo
        self.kit = kit_data.load(specification.kit)
        self.factors = factors or trial.starting_factors()
        self.variables = variables.read_variables(specification)
        self.snap = variables.Snap(self.kit, base, specification, base_path)
        self.rows = [row for row in specification.limits if row.figure in ESTIMATED]
        self.skipped = [row for row in specification.limits if row.figure not in ESTIMATED]
        if not self.rows:
            raise InputError(specification.path, "holds no row that the read path's trials estimate "
                                                 f"({', '.join(ESTIMATED)})")

        # Corners of the rows, in the specification's order
        wanted = set()
        for row in self.rows:
            wanted.update(judge.corners_of(row, specification))
        self.corners = [corner for corner in specification.corners if corner.name in wanted]
        self.results = []
        self.seen = {}

    @property
    def total(self):
        return self.search_trials + self.refinement

    def bounds(self, variable):
        return self.specification.bounds[variable.name]

    # Trials
    def evaluate(self, point, phase):
        return self.evaluate_all([point], phase)[0]

    def evaluate_all(self, points, phase):
        """Run the trials of several points, every corner of each in one pool, or reuse a trial of the same
        snapped point; record them in order."""
        results = []
        for point in points:
            number = len(self.results) + len(results) + 1
            sizes, snapped = variables.apply(self.snap, self.base, self.variables, point)
            signature = tuple(snapped[variable.name] for variable in self.variables)
            if signature in self.seen:
                results.append(Result(number, phase, snapped, same_as=self.seen[signature]))
                continue
            self.seen[signature] = number
            results.append(Result(number, phase, snapped, sizes))
        self.simulate([result for result in results if not result.same_as])

        # Copy each repeated point's figures from its first trial
        earlier = {result.number: result for result in [*self.results, *results]}
        for result in results:
            if result.same_as:
                first = earlier[result.same_as]
                result.sizes, result.figures, result.judgements = first.sizes, first.figures, first.judgements
                result.area_um2, result.current_ua, result.error = first.area_um2, first.current_ua, first.error
        for result in results:
            if result.number == 1 and result.error:
                raise InputError("sizer", f"the base point's trial failed: {result.error}")
            self.record(result)
        return results

    def simulate(self, results):
        """Simulate each result's point at every corner, the processes of all of them sharing the cores."""
        rows = self.specification.rows
        jobs = {}
        with ThreadPoolExecutor(max_workers=self.cores) as pool:
            for result in results:
                folder = self.folder / f"trial_{result.number:04d}"
                try:
                    folder.mkdir(parents=True)
                    netlist = folder / "cells.spice"
                    netlist.write_text(column_text(result.sizes, rows, str(netlist)))
                    column = bench.load(netlist)
                    width, height = area.column_box(self.kit, rows, result.sizes, str(netlist))
                except (BenchError, InputError) as error:
                    result.error = str(error)
                    continue
                result.area_um2 = width * height
                title = f"sizer trial {result.number} of {self.specification.name}"
                for corner in self.corners:
                    jobs[(result.number, corner.name)] = pool.submit(trial.run, column, corner, folder / corner.name,
                                                                     f"{title} at {corner.name}")
            for result in results:
                if result.error:
                    continue
                try:
                    for corner in self.corners:
                        values = jobs[(result.number, corner.name)].result()
                        result.figures[corner.name] = trial.figures(values, corner, result.sizes, self.factors)
                    result.judgements = self.judgements(result.figures, self.folder / f"trial_{result.number:04d}")
                except (BenchError, InputError) as error:
                    result.error = str(error)
                    continue
                result.current_ua = max(figures["read.normal_link_current_ua"] for figures in result.figures.values())

    def judgements(self, figures, source):
        found = []
        for row in self.rows:
            corners = judge.corners_of(row, self.specification)
            values = {corner: figures[corner][row.figure] for corner in corners if corner in figures}
            found += judge.judge(row, values, corners, self.specification.guard_band.get(row.name, 0.0), source)
        return found

    def record(self, result):
        self.results.append(result)
        best = self.best()
        self.echo(f"trial {result.number} of {self.total} ({result.phase}): {describe(result)}")
        self.echo(f"  best so far: trial {best.number}, {describe(best)}")
        if best is result:
            self.echo("  best point: " + ", ".join(f"{name} {value:g}" for name, value in result.point.items()))
        return result

    def best(self):
        return min(self.results, key=lambda result: (result.key, result.number))

    # Scores for the optimisers
    def score(self, result):
        if result.error:
            return FAILED
        first = next(earlier for earlier in self.results if not earlier.error)
        missed, shortfall, area_um2, current = result.key
        return (missed * MISSED + min(shortfall, LARGEST_SHORTFALL) + AREA_WEIGHT * area_um2 / first.area_um2
                + CURRENT_WEIGHT * current / first.current_ua)

    def distributions(self):
        return {variable.name: optuna.distributions.FloatDistribution(*self.bounds(variable), log=True)
                for variable in self.variables}

    def start(self):
        """The base sizes' point, each variable moved inside its bounds."""
        point = variables.base_point(self.base, self.variables)
        return {name: min(max(value, self.specification.bounds[name][0]), self.specification.bounds[name][1])
                for name, value in point.items()}

    def search(self):
        """TPE over the bounds, the base point first, for a fixed count of trials."""
        optuna.logging.set_verbosity(optuna.logging.WARNING)
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
            sampler = optuna.samplers.TPESampler(seed=self.seed, multivariate=True)
        study = optuna.create_study(direction="minimize", sampler=sampler)
        study.enqueue_trial(self.start())
        distributions = self.distributions()
        for first in range(0, self.search_trials, BATCH):
            asked = [study.ask(distributions) for _ in range(min(BATCH, self.search_trials - first))]
            for question, result in zip(asked, self.evaluate_all([question.params for question in asked], "search")):
                study.tell(question, self.score(result))

    def refine(self):
        """Nelder-Mead from the best point, in log coordinates scaled to the bounds, for a fixed count."""
        if not self.refinement:
            return
        lows = [math.log(self.bounds(variable)[0]) for variable in self.variables]
        spans = [math.log(self.bounds(variable)[1]) - low for variable, low in zip(self.variables, lows)]
        best = self.best()
        start = [(math.log(best.point[variable.name]) - low) / span if span else 0.0
                 for variable, low, span in zip(self.variables, lows, spans)]
        used = [0]

        def point(coordinates):
            return {variable.name: math.exp(low + min(max(value, 0.0), 1.0) * span)
                    for variable, low, span, value in zip(self.variables, lows, spans, coordinates)}

        def score(coordinates):
            if used[0] >= self.refinement:
                raise Exhausted
            used[0] += 1
            return self.score(self.evaluate(point(coordinates), "refinement"))

        simplex = [start]
        for index in range(len(start)):
            corner = list(start)
            corner[index] += SIMPLEX_STEP if corner[index] + SIMPLEX_STEP <= 1 else -SIMPLEX_STEP
            simplex.append(corner)
        try:
            optimize.minimize(score, start, method="Nelder-Mead", bounds=[(0.0, 1.0)] * len(start),
                              options={"initial_simplex": simplex, "maxfev": self.refinement + len(start) + 1,
                                       "xatol": 0.0, "fatol": 0.0})
        except Exhausted:
            pass
        if used[0] < self.refinement:
            raise InputError("sizer", f"the refinement stopped after {used[0]} of {self.refinement} evaluations")

    def run(self):
        """The whole search; return the best result."""
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        self.echo(f"size: {self.specification.name}, read path, {len(self.variables)} variables, corners "
                  f"{', '.join(corner.name for corner in self.corners)}, {self.search_trials} search trials and "
                  f"{self.refinement} refinement evaluations, seed {self.seed}, {self.cores} cores")
        factors = self.factors
        self.echo(f"size: kickback factor {factors.kickback:.4g}, from the {factors.kickback_source}")
        self.echo(f"size: rest of sa_dff {factors.latch_mv:.4g} mV, from the {factors.latch_source}")
        self.echo(f"size: bit-line wire {factors.wire_ff:g} fF a row, {factors.wire_source}")
        for name, reason in variables.UNSIZED.items():
            self.echo(f"size: {name} is not sized ({reason})")
        if self.skipped:
            self.echo("size: rows not estimated by the read path's trials: "
                      + ", ".join(row.name for row in self.skipped))
        self.search()
        self.refine()
        return self.best()


def describe(result):
    """One line of a trial: failed, or its binding row, its limits and its area."""
    if result.error:
        return f"failed ({result.error})"
    bound = judge.binding(result.judgements)
    state = "every limit met" if result.met else "a limit missed"
    same = f" (same snapped point as trial {result.same_as})" if result.same_as else ""
    return (f"{state}, worst shortfall {max(j.shortfall for j in result.judgements):.3g}, binding "
            f"{bound.row} {bound.value:.4g} at {bound.corner} (limit {bound.limit:g}, aim {bound.aim:g}), "
            f"area {result.area_um2:.0f} um2{same}")


def cores():
    return len(os.sched_getaffinity(0))
