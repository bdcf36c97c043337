# ------------------------------------------------------------------
# convergence.py    Bench figures against a halved step and reltol
# ------------------------------------------------------------------

import math
import os
import re
import sys

TOLERANCE_PCT = 1.0
FIGURE = re.compile(r"^(\w+) = (\S+)$")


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
            figures[(run, found.group(1))] = value
    if not figures:
        raise ConvergenceError(f"{folder}: no run with a command.log")
    return figures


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
    if len(arguments) != 2:
        print("usage: python3 -m benches.convergence NORMAL_FOLDER HALVED_FOLDER", file=sys.stderr)
        return 2
    try:
        results = compare(read_figures(arguments[0]), read_figures(arguments[1]))
    except ConvergenceError as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1

    worst = 0.0
    print(f"{'run':<28} {'figure':<14} {'normal':>10} {'halved':>10} {'diff %':>8}")
    for (run, name), normal, halved, difference in results:
        print(f"{run:<28} {name:<14} {normal:>10.4f} {halved:>10.4f} {difference:>8.3f}")
        worst = max(worst, abs(difference))
    verdict = "within" if worst <= TOLERANCE_PCT else "outside"
    print(f"largest difference {worst:.3f}%, {verdict} {TOLERANCE_PCT:g}%")
    return 0 if worst <= TOLERANCE_PCT else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
