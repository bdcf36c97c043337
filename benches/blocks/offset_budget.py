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
the mismatch of one cell alone, and "only=core/GROUP" that of one device
group of the extracted core (pair, mirror, reset, quad, fold, or the
fold's series switches and sinks apart). --size CELL[:PREFIX]=W,L,NG resizes the
devices of a cell (those whose names start with PREFIX) in the copy, so that
a candidate is tried before the schematic moves. --ripple HZ runs the
quiet case and both ripple phases with the supply tone at HZ, every case at
the tone cases' step bound, and prints the supply figure; --well adds the
pair's n-well junction (benches/well.py) to the copy. --figure NAME runs a
block deck instead: BASE is a mismatch sample's run folder of signoff sim
(run.sp and cells.spice), and NAME is one of the figures that it prints.
The product netlist never carries mm_ok=0.
"""

import argparse
import os
import re
import shlex
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches import cases, measure, well  # noqa: E402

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


# Device groups of the extracted core, by the model and gate net of each
# device, since the flattened extraction keeps no leaf names
CORE_GROUPS = {
    "pair":   ("sg13_lv_pmos", {"rf_p", "rf_n", "tail"}),
    "mirror": ("sg13_lv_pmos", {"g", "hold_n", "dac_out", "VDD"}),
    "reset":  ("sg13_lv_pmos", {"rst_g"}),
    "quad":   ("sg13_lv_nmos", {"lo_p", "lo_n"}),
    "fold":   ("sg13_lv_nmos", {"hold_n", "feed", "vbn", "VSS"}),
    "series": ("sg13_lv_nmos", {"hold_n"}),
    "sinks":  ("sg13_lv_nmos", {"feed", "vbn"}),
}


def in_group(line, group):
    """Whether a device line of the core belongs to group: its model and its gate net (the second node)."""
    model, gates = CORE_GROUPS[group]
    words = line.split()
    return len(words) > 5 and words[5] == model and words[2] in gates


def without_mismatch(text, cells, only=None):
    """text with mm_ok=0 on every device of cells, or on every device but those of only.

    only may name a cell or CELL/GROUP, a device group of CORE_GROUPS within the cell.
    """
    lines, ranges = subcircuits(text)
    cell_only, _, group = (only or "").partition("/")
    for cell in list(cells) + ([cell_only] if only else []):
        if cell not in ranges:
            raise BudgetError(f"cell {cell} is not in the netlist")
    if group and group not in CORE_GROUPS:
        raise BudgetError(f"group {group} is none of {', '.join(CORE_GROUPS)}")
    chosen = set(ranges) if group else (set(ranges) - {cell_only} if only else set(cells))
    kept = 0
    for cell in chosen:
        first, last = ranges[cell]
        for number in range(first + 1, last):
            if not DEVICE.match(lines[number]):
                continue
            if group and cell == cell_only and in_group(lines[number], group):
                kept += 1
                continue
            lines[number] += " mm_ok=0"
    if group and not kept:
        raise BudgetError(f"no device of {cell_only} is in group {group}")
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


def supply_deck(deck, ripple_hz):
    """A zero bench case at the tone cases' step bound with the supply tone at ripple_hz."""
    deck, count = re.subn(r"^\.param kstep = \S+$", ".param kstep = 1", deck, flags=re.M)
    deck, also = re.subn(r"^(\.include stimulus\.spice)$", rf"\1\n.param fripple = {ripple_hz:g}", deck, flags=re.M)
    if count != 1 or also != 1:
        raise BudgetError("a zero bench deck must set kstep once and include stimulus.spice once")
    return deck


def run(base, folder, seed, cells_text, case="quiet", ripple_hz=None):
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
    if ripple_hz:
        deck = supply_deck(deck, ripple_hz)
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


def supply_run(base, folder, seed, cells_text, ripple_hz):
    """Held IF values of the quiet and both ripple cases, and the supply figure (mV)."""
    held = {case: run(base, folder, seed, cells_text, case, ripple_hz)[1]
            for case in ("quiet", "ripple_000", "ripple_090")}
    figure = measure.supply_figure(held["ripple_000"], held["ripple_090"], held["quiet"])
    return held["quiet"], figure


def deck_run(base, folder, seed, cells_text, figure):
    """One figure of a block deck run from BASE's run.sp with the seed and cells given."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = (base / "run.sp").read_text()
    deck, count = re.subn(r"^\.option seed=\d+", f".option seed={seed}", deck, flags=re.M)
    if count != 1 or "_mismatch" not in deck:
        raise BudgetError(f"{base / 'run.sp'} is not a mismatch sample's deck with one seed line")
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells_text)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=startup(base)).returncode
    text = (folder / "run.log").read_text(errors="replace")
    found = re.findall(rf"^{re.escape(figure)} = (\S+)$", text, flags=re.M)
    if status != 0 or len(found) != 1:
        raise BudgetError(f"run failed or printed {figure} {len(found)} times; see {folder / 'run.log'}")
    return seed, float(found[0])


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
    parser.add_argument("--ripple", type=float, help="supply tone (Hz) of the ripple cases; BASE is a zero bench run")
    parser.add_argument("--well", action="store_true", help="add the pair's n-well junction to the copy")
    parser.add_argument("--record", type=Path, help="CSV of every seed's figures")
    parser.add_argument("--figure", help="a figure of the block deck in BASE, a signoff sim run folder")
    options = parser.parse_args(arguments)
    options.arguments = list(arguments)

    try:
        cells = (options.base / "cells.spice").read_text()
        if options.well:
            cells = well.rewrite_text(cells, *well.well_size(), options.base / "cells.spice")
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
                    if options.figure:
                        job = pool.submit(deck_run, options.base, folder, seed, text, options.figure)
                    elif options.ripple:
                        job = pool.submit(supply_run, options.base, folder, seed, text, options.ripple)
                    else:
                        job = pool.submit(run, options.base, folder, seed, text, options.case)
                    jobs.append((name, seed, job))
            results = {}
            for name, seed, job in jobs:
                results.setdefault(name, []).append((seed, *job.result()))
    except (BudgetError, measure.MeasurementError, well.NetlistError, OSError) as error:
        print(f"offset_budget: {error}", file=sys.stderr)
        return 1

    if options.record:
        write_record(options, results)
    if options.figure:
        print_supply(results, options.figure)
        return 0
    if options.ripple:
        print_supply(results)
        return 0
    print(f"{'variant':14s} {'n':>3s} {'load mean':>10s} {'load sigma':>11s} {'if mean':>8s} {'if sigma':>9s}  (mV)")
    for name, rows in results.items():
        load_mean, load_sigma = summary([row[1] for row in rows])
        if_mean, if_sigma = summary([row[2] for row in rows])
        print(f"{name:14s} {len(rows):3d} {load_mean:10.2f} {load_sigma:11.2f} {if_mean:8.2f} {if_sigma:9.2f}")
    for name, rows in results.items():
        print(f"{name} per seed (load, if): " + " ".join(f"{seed}:{load:.2f},{out:.2f}" for seed, load, out in rows))
    return 0


def print_supply(results, figure="psr (mV)"):
    print(f"{'variant':14s} {'n':>3s} {'mean':>9s} {'sigma':>10s} {'worst':>10s} {'worst seed':>10s}  {figure}")
    for name, rows in results.items():
        mean, sigma = summary([row[2] for row in rows])
        worst = max(rows, key=lambda row: row[2])
        print(f"{name:14s} {len(rows):3d} {mean:9.3f} {sigma:10.3f} {worst[2]:10.3f} {worst[0]:10d}")
    for name, rows in results.items():
        if figure == "psr (mV)":
            print(f"{name} per seed (quiet, psr): " + " ".join(f"{seed}:{quiet:.2f},{psr:.3f}" for seed, quiet, psr in rows))
        else:
            print(f"{name} per seed: " + " ".join(f"{seed}:{value:.3f}" for seed, _, value in rows))


def write_record(options, results):
    """Every seed's figures, in mV: the held IF value of the quiet case and the offset or supply figure."""
    lines = [f"# generated by {shlex.join(['benches/blocks/offset_budget.py'] + options.arguments)}"]
    if options.figure:
        lines.append(f"variant,seed,{options.figure}")
        lines += [f"{name},{seed},{value:.6g}" for name, rows in results.items() for seed, _, value in rows]
    else:
        lines.append("variant,seed,quiet_if_mv,psr_mv" if options.ripple else "variant,seed,load_mv,if_mv")
        lines += [f"{name},{seed},{first:.6g},{second:.6g}" for name, rows in results.items()
                  for seed, first, second in rows]
    options.record.parent.mkdir(parents=True, exist_ok=True)
    options.record.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
