# ------------------------------------------------------------------
# convergence.py    Bench figures against a halved step and reltol
# ------------------------------------------------------------------

import math
import os
import re
import sys

import numpy as np

TOLERANCE_PCT = 1.0
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE_RUN = re.compile(r"_sample_\d+$")

# What a sampled bench's rows judge of each figure over the samples: the
# 3 sigma limits about the mean, or the value of largest magnitude.
STATISTICS = {"offset_mv": "3sigma", "psr_mv": "largest", "start_mv": "largest"}

# Figures left out of the comparison: the model's error is the difference of
# two compared figures (on_mv and model_on_mv) and sits near zero, and the
# compression flags are 0 or 1.
SKIPPED = {"model_error_pct", "compression_bounded", "compression_1mhz_bounded"}


class ConvergenceError(Exception):
    pass


def read_figures(folder):
    """Figures printed by every run of one bench, keyed by run and name.

    folder holds one subfolder per run (corner and parameters), each with
    the command.log that signoff keeps of the bench's output.
    """
    if not os.path.isdir(folder):
        raise ConvergenceError(f"{folder}: folder is missing")
    figures = {}
    for run in sorted(os.listdir(folder)):
        log = os.path.join(folder, run, "command.log")
        if not os.path.isfile(log):
            continue
        with open(log) as stream:
            lines = [line.strip() for line in stream if line.strip()]
        if not lines:
            raise ConvergenceError(f"{log}: no figures")
        for line in lines:
            found = FIGURE.match(line)
            if not found:
                raise ConvergenceError(f"{log}: unparsed line '{line}'")
            try:
                value = float(found.group(2))
            except ValueError:
                raise ConvergenceError(f"{log}: '{line}' is not numeric") from None
            if not math.isfinite(value):
                raise ConvergenceError(f"{log}: '{line}' is not finite")
            if found.group(1) not in SKIPPED:
                figures[(run, found.group(1))] = value
    if not figures:
        raise ConvergenceError(f"{folder}: no run with a command.log")
    return figures


def sample_figures(figures):
    """Statistics of the sample runs, keyed like figures, as the rows judge them.

    A single sample's offset or ripple figure can be microvolts, where a
    relative difference says nothing, so a sampled bench is compared on
    these statistics.
    """
    runs = sorted({run for run, _ in figures if SAMPLE_RUN.search(run)})
    if len(runs) < 2:
        raise ConvergenceError(f"{len(runs)} sample runs; statistics need at least two")
    names = sorted({name for run, name in figures if run in runs})
    statistics = {}
    for name in names:
        if name not in STATISTICS:
            raise ConvergenceError(f"{name}: no statistic is known for this figure")
        missing = [run for run in runs if (run, name) not in figures]
        if missing:
            raise ConvergenceError(f"{name} is missing from {', '.join(missing)}")
        values = np.array([figures[(run, name)] for run in runs])
        if STATISTICS[name] == "3sigma":
            mean, sigma = values.mean(), values.std(ddof=1)
            statistics[("samples", f"{name}-3sigma")] = mean - 3 * sigma
            statistics[("samples", f"{name}+3sigma")] = mean + 3 * sigma
        else:
            statistics[("samples", f"{name}-largest")] = values[np.argmax(np.abs(values))]
    return statistics


def compare(normal, halved):
    if set(normal) != set(halved):
        raise ConvergenceError(f"the runs hold different figures: {sorted(set(normal) ^ set(halved))}")
    results = []
    for key in sorted(normal):
        if halved[key] == 0:
            raise ConvergenceError(f"{key[1]} of {key[0]} is zero in the halved run")
        difference = 100 * (normal[key] - halved[key]) / abs(halved[key])
        results.append((key, normal[key], halved[key], difference))
    return results


def main(arguments):
    sampled = arguments[:1] == ["--samples"]
    if sampled:
        arguments = arguments[1:]
    if len(arguments) != 2:
        print("usage: python3 -m benches.convergence [--samples] NORMAL_FOLDER HALVED_FOLDER", file=sys.stderr)
        return 2
    try:
        normal, halved = read_figures(arguments[0]), read_figures(arguments[1])
        if sampled:
            normal, halved = sample_figures(normal), sample_figures(halved)
        results = compare(normal, halved)
    except ConvergenceError as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1

    worst = 0.0
    print(f"{'run':<28} {'figure':<18} {'normal':>10} {'halved':>10} {'diff %':>8}")
    for (run, name), normal, halved, difference in results:
        print(f"{run:<28} {name:<18} {normal:>10.4f} {halved:>10.4f} {difference:>8.3f}")
        worst = max(worst, abs(difference))
    verdict = "within" if worst <= TOLERANCE_PCT else "outside"
    print(f"largest difference {worst:.3f}%, {verdict} {TOLERANCE_PCT:g}%")
    return 0 if worst <= TOLERANCE_PCT else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
