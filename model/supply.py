# ------------------------------------------------------------------
# supply.py    Supply figure against ripple frequency, model
# ------------------------------------------------------------------

import argparse
import csv
import math
import re
import resource
import shlex
import sys
from pathlib import Path

import numpy as np

from benches import cases, measure, pre_layout, well
from model import blocks, mixer, runs, tone
from model import supply_path as path_model
from model.mixer import ModelError

DESIGN          = blocks.ROOT / "design" / "bhanu.spice"
COPY            = "bhanu_no_sequencer.spice"
TOP             = "bhanu"
DRIVERS         = "drivers"
DRIVEN          = [f"on{unit}" for unit in range(blocks.DAC_LINES)] + ["en1", "en2", "en3", "rst_g", "hold_n"]

RIPPLE          = 30e-3
LO              = tone.TONE_LO
CLOCK           = tone.CLOCK
# 50 steps a period agree with 100 within 1% on the figure at 2.398 GHz and
# the worst; 25 read 1.8% high
SETTLE_PERIODS  = 4
AVERAGE_PERIODS = 3
LO_STEPS        = 50
LEAK_SPLIT      = runs.LEAK_SPLIT
MID_DROP        = runs.MID_DROP
AC_START        = 1e5
AC_STOP         = 3e9
AC_POINTS       = 50
# The block runs and the cases draw the same mismatch where their DC
# splits agree within 10 uV plus 1%.
SPLIT_TOLERANCE = (10e-6, 0.01)

# From the default guess the window's operating point can settle with the
# tail far above VDD (seen at the edge code with the pair's n-well
# junction), so the window runs guide the tail to the working side.
NODESET         = ".nodeset v(xdut.xcore.tail) = {vdd - 0.25}"

# Driver lines whose level each run checks
WINDOW_HIGH     = ["en1", "en2", "en3", "rst_g", "hold_n"]
HOLD_HIGH       = ["en1", "rst_g"]
HOLD_LOW        = ["hold_n"]

# Case deck timing: rst_n falls 0.2 ns after a falling clock edge with a
# 100 ps ramp, and the held value is the mean over the cycle before it.
HOLD_CYCLES     = 2
RESET_DELAY     = 0.2e-9
RESET_RAMP      = 100e-12

GRID_MHZ = (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 1500, 2000, 2200, 2300, 2350, 2380, 2390,
            2395, 2398, 2399, 2399.5, 2400, 2400.5, 2401, 2402, 2405,
            2410, 2420, 2450, 2500, 2600)
GRID     = tuple(1e6 * value for value in GRID_MHZ)
CHECK    = measure.SUPPLY_LO_RIPPLE
BAND     = "supply_band.csv"
CPU      = "cpu.txt"


# ------------------------------------------------------------------
# The benches' netlist without the sequencer
# ------------------------------------------------------------------

def without_sequencer(text, source=DESIGN):
    """The IP's netlist with the XSPICE sequencer and bridges left out: (text, driver input of each line).

    The kit draws mismatch per instance in expansion order, and the drivers
    are the last instance, so only the XSPICE devices after them and their
    models, which carry no mismatch, may go. The drivers stay, because some
    lines are driven from a filtered supply that an ideal source on VDD
    would not copy.
    """
    lines = text.split("\n")
    try:
        found = pre_layout.statements(lines, source)
        tokens = [pre_layout.words(lines, statement) for statement in found]
    except pre_layout.NetlistError as error:
        raise blocks.BlockError(str(error)) from None

    heads = [index for index, words in enumerate(tokens)
             if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == TOP]
    if len(heads) != 1:
        raise blocks.BlockError(f"{source}: {len(heads)} definitions of subcircuit {TOP}")
    ends = [index for index in range(heads[0] + 1, len(tokens)) if tokens[index][0].lower() == ".ends"]
    if not ends:
        raise blocks.BlockError(f"{source}: subcircuit {TOP} has no .ends")
    body = range(heads[0] + 1, ends[0])

    drivers = [index for index in body if tokens[index][0].lower().startswith("x")
               and [word for word in tokens[index] if "=" not in word][-1].lower() == DRIVERS]
    if len(drivers) != 1:
        raise blocks.BlockError(f"{source}: {len(drivers)} instances of {DRIVERS} in {TOP}")
    first = drivers[0]
    sequencer = []
    for index in range(first + 1, ends[0]):
        name = tokens[index][0].lower()
        if not (name.startswith("a") or name == ".model"):
            raise blocks.BlockError(f"{source}:{found[index][0] + 1}: {tokens[index][0]} follows the "
                                    f"drivers, so the sequencer cannot be left out without changing the draw")
        sequencer.append(index)
    if not any(tokens[index][0].lower().startswith("a") for index in sequencer):
        raise blocks.BlockError(f"{source}: no XSPICE device follows the drivers")

    nodes = [word for word in tokens[first][1:-1] if "=" not in word]
    if len(nodes) < 2 * len(DRIVEN) + 2:
        raise blocks.BlockError(f"{source}: the drivers have {len(nodes)} nodes, not the lines' inputs and outputs")
    outputs = nodes[-len(DRIVEN):]
    inputs = nodes[-2 * len(DRIVEN):-len(DRIVEN)]
    if sorted(outputs) != sorted(DRIVEN):
        raise blocks.BlockError(f"{source}: the drivers drive {' '.join(outputs)}, not the DAC lines and controls")

    dropped = {line for index in sequencer for line in found[index]}
    kept = [line for number, line in enumerate(lines) if number not in dropped]
    return "\n".join(kept), dict(zip(outputs, inputs))


def input_sources(inputs, state):
    """Ground-referenced sources at the bridges' levels on the drivers' inputs, which invert.

    state "start" holds every input low, as the bridges sit before the
    sequencer's first event; the case decks' .ic lines then set the lines.
    "window" sets the DAC lines from the tail code in node code with the
    reset switches open and the tail on, and "hold" turns tail and sinks off.
    """
    if state not in ("start", "window", "hold"):
        raise blocks.BlockError(f"no driver state {state}")
    sources = []
    for line in DRIVEN:
        node = f"xdut.{inputs[line]}"
        if state == "start":
            value = "0"
        elif line.startswith("on"):
            value = f"v = {{vdd}}*(1 - u(v(code) - {int(line[2:]) + 0.5:g}))"
        elif line == "hold_n" and state == "hold":
            value = "{vdd}"
        else:
            value = "0"
        kind = "b" if value.startswith("v =") else "v"
        sources.append(f"{kind}in_{line:<7s} {node:<12s} 0 {value}")
    return "\n".join(sources)


def level_checks(lines, index="[0]"):
    """Control lines that print each named driver output against VDD."""
    control = []
    for line in lines:
        control += [f"let level = v(xdut.{line}){index} / v(VDD){index}", f'echo "level_{line} = $&level"']
    return control


def check_levels(figures, high, low, where):
    """Each line of high within 10% of VDD and each of low within 10% of ground."""
    wrong = ([line for line in high if not figures[f"level_{line}"] > 0.9]
             + [line for line in low if not figures[f"level_{line}"] < 0.1])
    if wrong:
        raise blocks.BlockError(f"{where}: driver line {', '.join(wrong)} is not at its level")


def with_control(text, control):
    """text with control inserted before its last .end line."""
    lines = text.rstrip("\n").split("\n")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise blocks.BlockError("the deck has no .end line")
    return "\n".join(lines[:ends[-1]] + control + lines[ends[-1]:]) + "\n"


# ------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------

def window_cases(codes):
    """Label, step, sine and cosine amplitude of each window run, for every code."""
    labelled = []
    for code in codes:
        labelled += [(f"quiet_{code}", 0, 0, 0), (f"sine_{code}", 0, RIPPLE, 0),
                     (f"cosine_{code}", 0, 0, RIPPLE), (f"step_{code}", RIPPLE, 0, 0)]
    return labelled


def window_control(peak, codes, steps, lines=()):
    period = 1 / LO
    start = SETTLE_PERIODS * period
    stop = start + AVERAGE_PERIODS * period
    step = period / steps

    def average(label, common=False):
        commands = [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                 f"meas tran load_p avg vloadp#branch from={start:.6g} to={stop:.6g}",
                 f"meas tran load_n avg vloadn#branch from={start:.6g} to={stop:.6g}",
                 "let differential = load_p - load_n",
                 f'echo "{label} = $&differential"',
                 "let margin = v(VDD)[0] - v(xdut.xcore.tail)[0]",
                 f'echo "tail_margin_{label} = $&margin"']
        if common:
            commands += ["let common = -(load_p + load_n)/2", f'echo "common_{label} = $&common"']
        return commands

    control = [".control", "set num_threads=1",
               "ac lin 1 1meg 1meg",
               "let capacitance = -imag(vloadp#branch) / (2*pi*1e6*0.5)",
               'echo "load_capacitance = $&capacitance"']
    for number, (label, step_volts, sine, cosine) in enumerate(window_cases(codes)):
        code = int(label.rsplit("_", 1)[1])
        control += [f"alter vcode dc = {code}", f"alter vstep dc = {step_volts:g}",
                    f"alter vsine dc = {sine:g}", f"alter vcosine dc = {cosine:g}"]
        control += average(label, common=label.startswith("quiet"))
        if number == 0:
            control += level_checks(lines)

    # split loads at the peak code for the leak
    control += [f"alter vcode dc = {peak}", "alter vstep dc = 0", "alter vsine dc = 0", "alter vcosine dc = 0",
                f"alter vloadp dc = {-MID_DROP + LEAK_SPLIT / 2:g}", f"alter vloadn dc = {-MID_DROP - LEAK_SPLIT / 2:g}"]
    control += average(f"split_{peak}")
    return control + ["quit", ".endc"]


def draw_control():
    """The cases' own start: their .ic lines solved at the first time point."""
    return [".control", "set num_threads=1", "tran 1p 2p",
            "let split = v(xdut.xcore.xp)[0] - v(xdut.xcore.xn)[0]", 'echo "pair_split = $&split"',
            "quit", ".endc"]


def hold_control(lines=()):
    span = f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}"
    direct = ["let direct_real = real(v(if_p) - v(if_n))", "let direct_imag = imag(v(if_p) - v(if_n))"]
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "op", *level_checks(lines, index=""), span, *direct, "wrdata hold_lo_p.dat direct_real direct_imag",
            "alter vlop dc = 0", "alter vlon dc = 0.9",
            span, *direct, "wrdata hold_lo_n.dat direct_real direct_imag",
            # follower gain with the loads driven differentially
            "alter vdd acmag = 0", "alter iloadp acmag = 1e-6", "alter iloadn acmag = 1e-6",
            "alter iloadn acphase = 180", "ac lin 1 1meg 1meg",
            "let gain = real((v(if_p) - v(if_n)) / (v(xdut.out_p) - v(xdut.out_n)))",
            'echo "follower_gain = $&gain"', "quit", ".endc"]


def run_deck(runner, name, label, parameters, control, needed, copy, lines):
    extra = f".include {copy}\n{lines}"
    if runner.convergence:
        extra += f"\n.option reltol={runs.RELTOL / 2:g}"
    text = with_control(blocks.deck(name, runner.header, runner.netlist, parameters, extra), control)
    folder = runner.folder / label
    folder.mkdir(parents=True, exist_ok=True)
    return folder, blocks.run(folder, label, text, needed)


def read_direct(folder):
    """Hold-state IF gain against frequency, the mean of the two LO states."""
    columns = []
    for name in ("hold_lo_p.dat", "hold_lo_n.dat"):
        frequency, real = runs.read_columns(folder / name, "direct_real")
        _, imag = runs.read_columns(folder / name, "direct_imag")
        columns.append((frequency, real + 1j * imag))
    (first, high), (second, low) = columns
    if len(first) != len(second) or not np.allclose(first, second, rtol=1e-9):
        raise blocks.BlockError(f"{folder}: the two hold runs cover other frequencies")
    if not np.all(np.diff(first) > 0):
        raise blocks.BlockError(f"{folder}: hold run frequencies do not rise")
    return first, (high + low) / 2


def read_interval(clock=CLOCK, reset_cycles=tone.RESET, hold_cycles=HOLD_CYCLES):
    """The cycle before rst_n's falling edge, over which the benches read the held value."""
    fall = (tone.EDGE + (reset_cycles - 0.5 + mixer.WINDOW_CYCLES + hold_cycles) / clock
            + RESET_DELAY + RESET_RAMP / 2)
    return fall - 1 / clock, fall


def path_terms(figures, codes, peak):
    """Near-LO and baseband terms per volt, and the leak, from the window runs' figures."""
    near, baseband = {}, {}
    for code in codes:
        quiet = figures[f"quiet_{code}"]
        near[code] = complex(figures[f"sine_{code}"] - quiet, -(figures[f"cosine_{code}"] - quiet)) / RIPPLE
        baseband[code] = (figures[f"step_{code}"] - quiet) / RIPPLE
    leak = -(figures[f"split_{peak}"] - figures[f"quiet_{peak}"]) / LEAK_SPLIT
    return near, baseband, leak


def gathered(runner):
    """The corner's window (mixer.Corner), its SupplyPath and the DC split that shows the draw."""
    table = blocks.read_table()
    codes = sorted({table[0], table[len(table) // 4], max(table)})
    peak = max(table)
    runner.folder.mkdir(parents=True, exist_ok=True)
    text, inputs = without_sequencer(DESIGN.read_text())
    copy = runner.folder / COPY
    copy.write_text(text)

    _, start = run_deck(runner, "supply_window", "supply_draw", {"flo": f"{LO:g}", "code": table[0], "drop": 0},
                        draw_control(), ["pair_split"], copy,
                        input_sources(inputs, "start") + "\n" + cases.reset_state(table[0], 0))

    labels = [label for label, *_ in window_cases(codes)] + [f"split_{peak}"]
    first = codes[0]
    high = WINDOW_HIGH + ([f"on{first - 1}"] if first > 0 else [])
    low = [f"on{first}"] if first < blocks.DAC_LINES else []
    needed = (["load_capacitance"] + labels + [f"tail_margin_{label}" for label in labels]
              + [f"common_quiet_{code}" for code in codes] + [f"level_{line}" for line in high + low])
    _, figures = run_deck(runner, "supply_window", "supply_window",
                          {"flo": f"{LO:g}", "code": peak, "drop": f"{MID_DROP:g}"},
                          window_control(peak, codes, 2 * LO_STEPS if runner.convergence else LO_STEPS, high + low),
                          needed, copy, input_sources(inputs, "window") + "\n" + NODESET)
    check_levels(figures, high, low, "window run")
    stray = [label for label in labels if not figures[f"tail_margin_{label}"] > 0]
    if stray:
        raise blocks.BlockError(f"the tail starts above VDD in window run {', '.join(stray)}")
    capacitance = figures["load_capacitance"]
    if not capacitance > 0:
        raise blocks.BlockError(f"load capacitance is {capacitance:.4g} F")
    near, baseband, leak = path_terms(figures, codes, peak)
    if not leak > 0:
        raise blocks.BlockError(f"the loads' leak is {leak:.4g} S")

    common = float(np.mean([figures[f"common_quiet_{code}"] for code in codes]))
    level = runner.vdd - common * len(table) / CLOCK / capacitance
    folder, held = run_deck(runner, "supply_hold", "supply_hold", {"code": table[0], "level": f"{level:.6g}"},
                            hold_control(HOLD_HIGH + HOLD_LOW),
                            ["follower_gain"] + [f"level_{line}" for line in HOLD_HIGH + HOLD_LOW],
                            copy, input_sources(inputs, "hold"))
    check_levels(held, HOLD_HIGH, HOLD_LOW, "hold run")
    follower = held["follower_gain"]
    if not 0 < follower < 1.2:
        raise blocks.BlockError(f"follower gain {follower:.4g} is implausible")

    corner = mixer.Corner(table, {}, {}, capacitance, leak, follower, 0.0, CLOCK)
    path = path_model.SupplyPath(LO, near, baseband, read_direct(folder), read_interval())
    return corner, path, start["pair_split"]


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def label(frequency):
    """Figure suffix of a ripple frequency: MHz with p for the decimal point."""
    return f"{frequency / 1e6:g}mhz".replace(".", "p")


def band(corner, path, frequencies=GRID):
    """Supply figure (V) at each ripple frequency, window started as in the case decks."""
    start = tone.window_start()
    return [path_model.supply_figure(corner, path, frequency, RIPPLE, start) for frequency in frequencies]


def agreement(model_mv, transistor_mv):
    """Model minus transistors over the larger of 25% of the transistors' figure and 0.05 mV."""
    if not (math.isfinite(model_mv) and math.isfinite(transistor_mv)) or transistor_mv < 0:
        raise ModelError(f"agreement of {model_mv:.4g} mV against {transistor_mv:.4g} mV")
    return (model_mv - transistor_mv) / max(0.25 * transistor_mv, 0.05)


def same_draw(model_split, bench_split):
    """The block runs and the cases drew the same mismatch: their DC splits agree."""
    absolute, relative = SPLIT_TOLERANCE
    if abs(model_split - bench_split) > absolute + relative * abs(bench_split):
        raise ModelError(f"pair split {1e3 * model_split:.6g} mV in the block runs against "
                         f"{1e3 * bench_split:.6g} mV in the cases, so they drew other mismatch")


def block_cpu(folder, before):
    """CPU seconds of the block runs since before, written to the run folder's cpu.txt."""
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = seconds.ru_utime + seconds.ru_stime - before
    with open(Path(folder) / CPU, "a") as stream:
        stream.write(f"supply_model {total:.2f}\n")
    return total


def prepared():
    """Runner on the corner's netlist with the pair's n-well estimate added."""
    header, netlist, folder = blocks.environment()
    vdd, temp = runs.corner_environment()
    try:
        netlist, _ = well.rewrite(netlist, folder)
    except well.NetlistError as error:
        raise blocks.BlockError(str(error)) from None
    return folder, runs.Runner(folder / "supply", header, str(netlist), vdd, temp)


def main():
    try:
        folder, runner = prepared()
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        corner, path, split = gathered(runner)
        block_cpu(runner.folder, usage.ru_utime + usage.ru_stime)
        figures = band(corner, path)
    except (blocks.BlockError, ModelError) as problem:
        print(f"supply: {problem}", file=sys.stderr)
        return 1

    with open(Path(folder) / BAND, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["ripple_hz", "psr_model_mv"])
        writer.writerows([f"{frequency:.10g}", f"{1e3 * value:.6g}"] for frequency, value in zip(GRID, figures))
    for frequency, value in zip(GRID, figures):
        print(f"psr_model_mv_{label(frequency)} = {1e3 * value:.6g}")
    print(f"psr_model_worst_mv = {1e3 * max(figures):.6g}")
    print(f"model_pair_split_mv = {1e3 * split:.6g}")
    return 0


def check():
    """The model at the supply_lo cases' ripple, against their transistor figure in the same folder."""
    try:
        folder, runner = prepared()
        transistors = dict(measure.supply_lo_bench(str(folder)))
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        corner, path, split = gathered(runner)
        block_cpu(runner.folder, usage.ru_utime + usage.ru_stime)
        same_draw(split, 1e-3 * transistors["pair_split_mv"])
        model_mv = 1e3 * band(corner, path, [CHECK])[0]
        score = agreement(model_mv, transistors["psr_lo_mv"])
    except (blocks.BlockError, ModelError, measure.MeasurementError) as problem:
        print(f"supply: {problem}", file=sys.stderr)
        return 1

    print(f"psr_model_lo_mv = {model_mv:.6g}")
    print(f"supply_agreement = {score:.6g}")
    print(f"model_pair_split_mv = {1e3 * split:.6g}")
    return 0


# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------

RUN_FOLDER = re.compile(r"^(\w+?)(?:_sample_(\d+))?$")


def run_name(folder):
    """Corner and sample (0 for none) of a run folder named CORNER or CORNER_sample_K."""
    found = RUN_FOLDER.fullmatch(Path(folder).name)
    if not found:
        raise blocks.BlockError(f"{folder}: not a run folder")
    return found.group(1), int(found.group(2) or 0)


def expected_runs(extremes, samples):
    """The nominal run at typical and at each of extremes, and samples 1 to samples at typical."""
    return ({("typical", 0)} | {(corner, 0) for corner in extremes}
            | {("typical", sample) for sample in range(1, samples + 1)})


def run_folders(out, bench, expected):
    """The run folders of bench under out, one for each expected corner and sample."""
    found = {}
    for folder in sorted(Path(out).glob(f"*/spec/{bench}/*")):
        if not folder.is_dir():
            continue
        name = run_name(folder)
        if name in found:
            raise blocks.BlockError(f"{folder}: {bench} at {name[0]} sample {name[1]} runs twice under {out}")
        found[name] = folder
    missing = sorted(expected - set(found))
    if missing:
        listed = ", ".join(f"{corner} sample {sample}" for corner, sample in missing)
        raise blocks.BlockError(f"{out} holds no {bench} run at {listed}")
    return {name: found[name] for name in sorted(expected)}


def record_rows(out, model_runs, lo_runs):
    """Model rows over the grid and transistor rows at the check ripple, of every expected run."""
    rows = []
    for (corner, sample), folder in run_folders(out, "supply", model_runs).items():
        table = folder / BAND
        if not table.is_file():
            raise blocks.BlockError(f"{table} is missing, so the run failed")
        with open(table) as stream:
            lines = list(csv.DictReader(stream))
        if [float(line["ripple_hz"]) for line in lines] != list(GRID):
            raise blocks.BlockError(f"{table}: the frequencies are not the model's grid")
        rows += [("model", corner, sample, float(line["ripple_hz"]), float(line["psr_model_mv"]))
                 for line in lines]
    for (corner, sample), folder in run_folders(out, "supply_lo", lo_runs).items():
        log = folder / "command.log"
        if not log.is_file():
            raise blocks.BlockError(f"{log} is missing")
        figures = blocks.read_figures(log.read_text(errors="replace"), log)
        for name in ("psr_lo_mv", "psr_model_lo_mv"):
            if name not in figures:
                raise blocks.BlockError(f"{log}: {name} is missing, so the run failed")
        rows.append(("transistors", corner, sample, CHECK, figures["psr_lo_mv"]))
    return rows


def record(out, target, command, model_runs, lo_runs):
    rows = record_rows(out, model_runs, lo_runs)
    with open(target, "w", newline="") as stream:
        stream.write(f"# generated by {command}: model from supply block runs and transistor cases 2 MHz "
                     f"under the LO, core extracted (capacitance only) with the pair's n-well estimate, "
                     f"2.4 GHz LO, 30 mV ripple; do not edit\n")
        writer = csv.writer(stream)
        writer.writerow(["source", "corner", "sample", "ripple_hz", "psr_mv"])
        writer.writerows([source, corner, sample, f"{frequency:.10g}", f"{value:.6g}"]
                         for source, corner, sample, frequency, value in rows)
    return len(rows)


def record_main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m model.supply record")
    parser.add_argument("out")
    parser.add_argument("record")
    parser.add_argument("--samples", type=int, default=0, help="samples of the model at typical")
    parser.add_argument("--lo-samples", type=int, default=0, help="samples of the transistor cases at typical")
    parser.add_argument("--extremes", default="", help="corners other than typical, with commas between them")
    options = parser.parse_args(arguments)
    extremes = [corner for corner in options.extremes.split(",") if corner]
    command = f"python3 -m model.supply record {shlex.join(arguments)} (make supply-band)"
    try:
        count = record(options.out, options.record, command, expected_runs(extremes, options.samples),
                       expected_runs(extremes, options.lo_samples))
    except (blocks.BlockError, ValueError, KeyError) as problem:
        print(f"supply: {problem}", file=sys.stderr)
        return 1
    print(f"supply: {count} rows written to {options.record}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["check"]:
        sys.exit(check())
    if sys.argv[1:2] == ["record"]:
        sys.exit(record_main(sys.argv[2:]))
    if len(sys.argv) != 1:
        print("usage: python3 -m model.supply [check | record OUT RECORD [options]]", file=sys.stderr)
        sys.exit(2)
    sys.exit(main())
