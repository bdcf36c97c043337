# ------------------------------------------------------------------
# offset_budget.py   offset per block from mismatch runs
# ------------------------------------------------------------------

"""Runs the zero bench's quiet case over fixed mismatch seeds, with the
mismatch of chosen blocks switched off (mm_ok=0) in an analysis copy of the
netlist, and prints the held offset at the loads and at the IF port.

    python3 benches/blocks/offset_budget.py BASE OUT --seeds 20 --jobs 4 \
        --variant all: --variant quad_off:quad --variant buffer_off:buffer

BASE is a run folder of the zero bench (signoff sim ... zero --out BASE),
whose quiet.sp, cells.spice and header.spice are copied. A variant is
NAME:CELLS, the cells whose devices lose their mismatch; "only=CELL" keeps
the mismatch of one cell alone. --size CELL[:PREFIX]=W,L,NG resizes the
devices of a cell (those whose names start with PREFIX) in the copy, so that
a candidate is tried before the schematic moves.
The product netlist never carries mm_ok=0.
"""

import argparse
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches import cases, measure  # noqa: E402

DEVICE = re.compile(r"^(X\S+\s.*\s)(sg13_lv_[np]mos|rppd|rhigh|rsil|cap_cmim)(\s.*)$")


class BudgetError(Exception):
    pass


# ------------------------------------------------------------------
# Netlist copies
# ------------------------------------------------------------------

def subcircuits(text):
    """Line ranges of each .subckt in a netlist, by name."""
    ranges, name, first = {}, None, 0
    lines = text.split("\n")
    for number, line in enumerate(lines):
        words = line.split()
        if words[:1] == [".subckt"]:
            name, first = words[1], number
        elif words[:1] == [".ends"] and name:
            ranges[name] = (first, number)
            name = None
    return lines, ranges


def without_mismatch(text, cells, only=None):
    lines, ranges = subcircuits(text)
    for cell in list(cells) + ([only] if only else []):
        if cell not in ranges:
            raise BudgetError(f"cell {cell} is not in the netlist")
    chosen = set(ranges) - {only} if only else set(cells)
    for cell in chosen:
        first, last = ranges[cell]
        for number in range(first + 1, last):
            if DEVICE.match(lines[number]):
                lines[number] += " mm_ok=0"
    return "\n".join(lines)


def resized(text, cell, prefix, width, length, fingers):
    lines, ranges = subcircuits(text)
    if cell not in ranges:
        raise BudgetError(f"cell {cell} is not in the netlist")
    first, last = ranges[cell]
    changed = 0
    for number in range(first + 1, last):
        line = lines[number]
        if re.search(r"\ssg13_lv_[np]mos\s", line) and line.startswith(prefix or "X"):
            line = re.sub(r"\bw=\S+", f"w={width}", line)
            line = re.sub(r"\bl=\S+", f"l={length}", line)
            lines[number] = re.sub(r"\bng=\S+", f"ng={fingers}", line)
            changed += 1
    if not changed:
        raise BudgetError(f"cell {cell} has no MOS device to resize")
    return "\n".join(lines)


def mismatch_header(text, seed):
    """The base header with each model section's mismatch variant and a seed."""
    text, count = re.subn(r"^(\.lib \S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \S+?)(?:_mismatch)?$",
                          r"\1_mismatch", text, flags=re.M)
    if count != 5:
        raise BudgetError(f"header has {count} model sections to draw mismatch from, not 5")
    text, count = re.subn(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
    if count != 1:
        raise BudgetError("header has no .option seed line")
    return text


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def startup(base):
    """ngspice's start-up file (osdi models, one thread) that signoff wrote for the base run."""
    folder = base.resolve().parents[2] / "spice"
    if not (folder / ".spiceinit").is_file():
        raise BudgetError(f"{folder / '.spiceinit'} is missing; BASE must be a signoff run folder")
    return os.environ | {"SPICE_USERINIT_DIR": str(folder)}


def run(base, folder, seed, cells_text, case="quiet"):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("bhanu.spice", "stimulus.spice", "sequencer.vvp"):
        target = folder / name
        target.unlink(missing_ok=True)
        target.symlink_to((base / name).resolve())
    header = (base / "header.spice").read_text()
    (folder / "header.spice").write_text(mismatch_header(header, seed) if seed else header)
    (folder / "cells.spice").write_text(cells_text)

    deck = (base / f"{case}.sp").read_text()
    deck, count = re.subn(r"^\.include \S*header\.spice$", f".include {folder / 'header.spice'}", deck, flags=re.M)
    deck, also = re.subn(r"^\.include \S*cells\.spice$", f".include {folder / 'cells.spice'}", deck, flags=re.M)
    if count != 1 or also != 1:
        raise BudgetError(f"{base / case}.sp does not include one header and one netlist")
    (folder / f"{case}.sp").write_text(deck)

    with open(folder / f"{case}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{case}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=startup(base)).returncode
    reason = cases.failure(folder, case, status)
    if reason:
        raise BudgetError(f"run failed: {reason}; see {folder / case}.log")
    return (1e3 * measure.held(str(folder), f"{case}.dat", "vload"),
            1e3 * measure.held(str(folder), f"{case}.dat", "vif"))


def summary(values):
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values) if len(values) > 1 else float("nan")
    return mean, sigma


def parse_variant(text):
    name, _, cells = text.partition(":")
    if not name:
        raise BudgetError(f"variant {text!r} has no name")
    if cells.startswith("only="):
        return name, [], cells.removeprefix("only=")
    return name, [cell for cell in cells.split(",") if cell], None


def parse_size(text):
    found = re.fullmatch(r"(\w+)(?::(X\w+))?=([\d.]+u),([\d.]+u),(\d+)", text)
    if not found:
        raise BudgetError(f"size {text!r} is not CELL[:PREFIX]=Wu,Lu,NG")
    return found.groups()


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("base", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--first", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--variant", action="append", default=[])
    parser.add_argument("--size", action="append", default=[])
    parser.add_argument("--case", default="quiet", help="a case deck of BASE, such as on_045 of a band run")
    parser.add_argument("--nominal", action="store_true", help="one run with no mismatch")
    options = parser.parse_args(arguments)

    try:
        cells = (options.base / "cells.spice").read_text()
        for size in options.size:
            cells = resized(cells, *parse_size(size))
        variants = [parse_variant(text) for text in options.variant or ["all:"]]
        jobs = []
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            for name, off, only in variants:
                text = without_mismatch(cells, off, only)
                seeds = [0] if options.nominal else range(options.first, options.first + options.seeds)
                for seed in seeds:
                    folder = options.out / name / f"seed{seed}"
                    jobs.append((name, seed, pool.submit(run, options.base, folder, seed, text, options.case)))
            results = {}
            for name, seed, job in jobs:
                results.setdefault(name, []).append((seed, *job.result()))
    except (BudgetError, measure.MeasurementError, OSError) as error:
        print(f"offset_budget: {error}", file=sys.stderr)
        return 1

    print(f"{'variant':14s} {'n':>3s} {'load mean':>10s} {'load sigma':>11s} {'if mean':>8s} {'if sigma':>9s}  (mV)")
    for name, rows in results.items():
        load_mean, load_sigma = summary([row[1] for row in rows])
        if_mean, if_sigma = summary([row[2] for row in rows])
        print(f"{name:14s} {len(rows):3d} {load_mean:10.2f} {load_sigma:11.2f} {if_mean:8.2f} {if_sigma:9.2f}")
    for name, rows in results.items():
        print(f"{name} per seed (load, if): " + " ".join(f"{seed}:{load:.2f},{out:.2f}" for seed, load, out in rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
