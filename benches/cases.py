# ------------------------------------------------------------------
# cases.py    One ngspice run per bench case, then the figures
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import common, measure, pre_layout, well

ROOT = Path(__file__).resolve().parent.parent

TONE_LO        = 2.4e9
OFF_OFFSET     = 10e6
RIPPLE         = 30e-3
TONE_DBM       = -20.0
FRAME_PHASE    = "045"
P1DB_PHASE     = "045"
MODES_PHASE    = "045"
CROSSING_PHASE = "045"
BANDWIDTH      = 4e6
RELTOL         = 2e-3
TRTOL          = 7
DAC_LINES      = 31
FAST_RIPPLE    = 1e9
TABLE          = common.TABLE

# ------------------------------------------------------------------
# Stimulus values
# ------------------------------------------------------------------

def amplitude(dbm):
    return f"{measure.open_circuit_amplitude(dbm):.6g}"


def phase_cases(prefix, offset):
    frequency = "{flo}" if offset == 0 else f"{{flo + {offset:g}}}"
    return [(f"{prefix}_{phase}", {"arf": amplitude(TONE_DBM), "prf": str(int(phase)), "frf": frequency})
            for phase in measure.PHASES]


def tone_case(name, dbm, phase):
    return name, {"arf": amplitude(dbm), "prf": str(int(phase)), "frf": "{flo}"}


def p1db_case(dbm):
    return tone_case(measure.p1db_name(dbm).removesuffix(".dat"), dbm, P1DB_PHASE)


def mode_case(sel):
    """Tone case at sel, with the window clock at 32 times its bandwidth."""
    name, values = tone_case(measure.mode_name(sel).removesuffix(".dat"), TONE_DBM, MODES_PHASE)
    values |= {"bw": f"{BANDWIDTH / (sel + 1):.10g}",
               "sel0": "{vdd}" if sel & 1 else "0",
               "sel1": "{vdd}" if sel & 2 else "0"}
    return name, values


def mode_cases():
    return [mode_case(sel) for sel in measure.selections()]


def crossing_case(lo):
    name, values = tone_case(measure.crossing_name(lo).removesuffix(".dat"), TONE_DBM, CROSSING_PHASE)
    return name, values | {"flo": f"{lo:g}"}


def crossing_ripple_case(name):
    phase = name.removesuffix(".dat").removeprefix("ripple_")
    return name.removesuffix(".dat"), AT_TONE_LO | {"aripple": f"{RIPPLE:g}", "pripple": str(int(phase))}


def crossing_cases():
    """One phase of the band bench at each band edge, and the zero bench's quiet and ripple cases."""
    # The ripple cases keep the quiet case's step bound, not the zero bench's
    # wider one, so that psr_mv compares runs on the same steps.
    return ([crossing_case(lo) for lo in measure.CROSSING_LOS] + [("quiet", AT_TONE_LO)]
            + [crossing_ripple_case(name) for name in measure.CROSSING_RIPPLES])


def ripple_case(frequency, phase):
    # A supply tone above 1 GHz is as fast as the RF tone, so it takes the
    # tone cases' step bound. The zero bench's wider bound was shown with a
    # ripple slower than the LO.
    kstep = "1.5" if frequency <= FAST_RIPPLE else "1"
    return (measure.ripple_name(frequency, phase).removesuffix(".dat"),
            {"aripple": f"{RIPPLE:g}", "pripple": str(int(phase)), "fripple": f"{frequency:g}", "kstep": kstep})


def ripple_cases():
    """The zero bench's quiet case, then both ripple phases at each frequency of BHANU_RIPPLES."""
    return [("quiet", {"kstep": "1.5"})] + [ripple_case(frequency, phase)
                                           for frequency in measure.ripple_frequencies()
                                           for phase in measure.RIPPLE_PHASES]


def lo_cases():
    """The band bench's four phases at each LO of BHANU_LOS."""
    return [(name, values | {"flo": f"{lo:g}"})
            for lo in measure.sweep_los()
            for name, values in phase_cases(measure.lo_prefix(lo), 0)]


AT_TONE_LO = {"flo": f"{TONE_LO:g}"}

BENCHES = {
    "band":  ({}, phase_cases("on", 0)),
    # The band bench at 2.5 GHz on a copy of the netlist with the extracted
    # devices at pre_layout=1, which puts back the overlap capacitance that
    # Magic's extraction leaves out. Only the phase at which the band bench
    # finds its largest output at 2.5 GHz is run (90 degrees at every
    # corner), and one phase never reads more than the largest of four, so
    # the row can only read low by it.
    "band_pre_layout": ({"flo": "2.5e9"}, [case for case in phase_cases("on", 0)
                                           if case[0] == f"on_{measure.PRE_LAYOUT_PHASE}"]),
    "tone":  (AT_TONE_LO, phase_cases("on", 0) + phase_cases("off", OFF_OFFSET)),
    # No RF tone: the offset and ripple figures hold within 1% at a step
    # bound 1.5 times that of the tone cases (its own convergence run).
    "zero":  (AT_TONE_LO | {"kstep": "1.5"}, [("quiet", {}),
                           ("ripple_000", {"aripple": f"{RIPPLE:g}", "pripple": "0"}),
                           ("ripple_090", {"aripple": f"{RIPPLE:g}", "pripple": "90"})]),
    # A whole 40-cycle reset first, and the next reset after the hold,
    # so the power covers a frame that recharges the loads.
    "frame": (AT_TONE_LO | {"nreset": "40", "nhold": "8", "nextreset": "1"},
              [tone_case("frame", TONE_DBM, FRAME_PHASE)]),
    "p1db":  (AT_TONE_LO, [p1db_case(dbm) for dbm in measure.P1DB_FIRST]),
    # The sels are read from BHANU_SELS when the bench runs.
    "modes": ({}, mode_cases),
    "crossing": ({}, crossing_cases()),
    # Sweeps for the datasheet, run by benches/sweeps.toml. BHANU_RIPPLES and
    # BHANU_LOS narrow the frequencies for runs by hand.
    "ripple": (AT_TONE_LO, ripple_cases),
    "lo":     ({}, lo_cases),
    # The zero bench's cases with the ripple 2 MHz under the LO, all at the
    # zero bench's step bound so that psr_lo_mv compares runs on the same
    # steps. Its convergence run (15 ps, reltol halved) moved the figure by
    # 0.4%. The model's supply check follows in the same folder.
    "supply_lo": (AT_TONE_LO | {"kstep": "1.5"},
                  [("quiet", {})] + [(name, values | {"kstep": "1.5"}) for name, values in
                                     (ripple_case(measure.SUPPLY_LO_RIPPLE, phase) for phase in measure.RIPPLE_PHASES)]),
}

# Device vectors written beside the signals, by column. They name the pair's
# devices as the schematic does, so a bench that saves them runs with
# --schematic; an extracted core renumbers its devices and fails the run.
PAIR_MARGINS = {
    "margin_m1": "@n.xdut.xcore.xpair.xm1.nsg13_lv_pmos[vsat]",
    "margin_m2": "@n.xdut.xcore.xpair.xm2.nsg13_lv_pmos[vsat]",
}

# The fold nodes at the operating point, which the model's supply check
# compares with its own block runs to show the same mismatch draw.
PAIR_SPLIT = {
    "pair_p": "v(xdut.xcore.xp)",
    "pair_n": "v(xdut.xcore.xn)",
}

PROBES = {"crossing": PAIR_MARGINS}

DEFAULTS = {"arf": "0", "frf": "{flo}", "prf": "0", "aripple": "0", "pripple": "0", "bw": "4meg",
            "nreset": "2", "nhold": "2", "nextreset": "0", "sel0": "0", "sel1": "0", "kstep": "1"}


# stimulus.spice holds a default for these, so a case's own value is written
# after it (the last .param of a name wins). Keep them the last .param lines
# of the deck, because ngspice 45 loses an unbraced parameter that is defined
# after a repeated one.
STIMULUS_PARAMETERS = ("fripple",)


class CaseError(Exception):
    pass


# ------------------------------------------------------------------
# Start state
# ------------------------------------------------------------------

def first_code(path=TABLE):
    """table[0] of the generated coefficient table, which the DAC holds in reset."""
    return common.read_table(path, CaseError)[0]


def selection(values):
    """sel from the levels of the sel0 and sel1 pins, "0" or "{vdd}"."""
    bits = []
    for pin in ("sel0", "sel1"):
        level = values[pin]
        if level not in ("0", "{vdd}"):
            raise CaseError(f"{pin} = {level} is neither 0 nor {{vdd}}")
        bits.append(level != "0")
    return int(bits[0]) + 2 * int(bits[1])


def reset_state(code, sel):
    """Driver outputs in reset: DAC lines at code, reset switches on, tail on, sel's loads."""
    levels = {f"on{unit}": unit < code for unit in range(DAC_LINES)}
    for bank in (1, 2, 3):
        levels[f"en{bank}"] = not sel >= bank
    levels["rst_g"] = False
    levels["hold_n"] = True
    conditions = [f"v(xdut.{line})={'{vdd}' if high else '0'}" for line, high in levels.items()]
    conditions += ["v(xdut.out_p)={vdd}", "v(xdut.out_n)={vdd}"]
    return "\n".join(".ic " + " ".join(conditions[start:start + 8])
                     for start in range(0, len(conditions), 8))


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def local_sources(folder):
    """ngspice lowers the case of a path in sim_args, so the sequencer image is linked into the run folder."""
    image = ROOT / "build" / "logic" / "bhanu_sequencer.vvp"
    if not image.is_file():
        raise CaseError(f"{image} is missing; run make sequencer")
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)

    top = (ROOT / "design" / "bhanu.spice").read_text()
    top = top.replace("$ROOT/build/logic/bhanu_sequencer.vvp", "./sequencer.vvp")
    (folder / "bhanu.spice").write_text(top)

    stimulus = (ROOT / "benches" / "stimulus.spice").read_text()
    stimulus = stimulus.replace(".include ../design/bhanu.spice", ".include bhanu.spice")
    (folder / "stimulus.spice").write_text(stimulus)


def deck(name, values, header, netlist, start, convergence, probes=None):
    probes = probes or {}
    saved = "".join(f" {vector}" for vector in probes.values())
    derived = "".join(f"let {column} = {vector}\n" for column, vector in probes.items())
    columns = "".join(f" {column}" for column in probes)
    params = "\n".join(f".param {key} = {value}" for key, value in values.items() if key not in STIMULUS_PARAMETERS)
    late = "".join(f".param {key} = {value}\n" for key, value in values.items() if key in STIMULUS_PARAMETERS)
    scale, reltol = (0.5, RELTOL / 2) if convergence else (1, RELTOL)
    return f"""Bhanu case {name}
.include {header}
.include {netlist}
.option method=trap reltol={reltol:g}
{params}
* The step bound is a fiftieth of the LO period, kept between 20 ps (an LO
* of 1 GHz and above) and 100 ps (200 MHz and below), times kstep for a
* bench that its convergence run allows a wider bound.
.param tmax = {{{scale:g}*kstep*max(20p, min(100p, 0.02/flo))}}
{start}
.include stimulus.spice
{late}* A deck with XSPICE devices (the sequencer's bridges) has its truncation
* tolerance cut from 7 to 1 by ngspice unless xtrtol is set. At 1, every LO
* edge rejects a step or two; 7 is ngspice's own default, and the
* convergence run bounds the error that it allows.
.control
set num_threads=1
set xtrtol={TRTOL}
set wr_singlescale
set wr_vecnames
save if_p if_n xdut.out_p xdut.out_n rst_n clk VDD vdd#branch{saved}
run
{derived}let vif = v(if_p) - v(if_n)
let vload = v(xdut.out_p) - v(xdut.out_n)
let rstn = v(rst_n)
let clk = v(clk)
let below_p = v(VDD) - v(xdut.out_p)
let below_n = v(VDD) - v(xdut.out_n)
let vsupply = v(VDD)
let isupply = -i(vdd)
linearize vif vload rstn clk below_p below_n vsupply isupply{columns}
wrdata {name}.dat vif vload rstn clk below_p below_n vsupply isupply{columns}
rusage totiter
quit
.endc
.end
"""


def case_deck(name, values, header, netlist, code, convergence, probes=None):
    """Deck of one case, started in the reset state of the case's own sel."""
    return deck(name, values, header, netlist, reset_state(code, selection(values)), convergence, probes)


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def failure(folder, name, exit_code):
    """Why the ngspice run of case name failed, from its exit code, log and data file, or None."""
    text = (folder / f"{name}.log").read_text(errors="replace")
    problems = re.findall(r"(?im)^(?:error.*|.*mismatched xspice.*|.*simulation interrupted.*|.*timestep too small.*"
                          r"|.*no such vector.*|.*doAnalyses: .*)$", text)
    if problems:
        return problems[0].strip()
    if exit_code != 0:
        return f"exit code {exit_code}"
    if not (folder / f"{name}.dat").is_file():
        return f"no {name}.dat"
    return None


def run_case(folder, name, values, header, netlist, code, convergence, probes=None):
    (folder / f"{name}.sp").write_text(case_deck(name, values, header, netlist, code, convergence, probes))
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    exit_code = os.waitstatus_to_exitcode(status)

    # CPU seconds of each case, for the budget of the whole sign-off run
    with open(folder / "cpu.txt", "a") as stream:
        stream.write(f"{name} {usage.ru_utime + usage.ru_stime:.2f}\n")

    reason = failure(folder, name, exit_code)
    if reason:
        raise CaseError(f"case {name} failed: {reason}; see {log}")


def run_cases(pool, cases, context):
    jobs = [pool.submit(run_case, context["folder"], name, context["base"] | changes, context["header"],
                        context["netlist"], context["code"], context["convergence"], context.get("probes"))
            for name, changes in cases]
    for job in jobs:
        job.result()


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m benches.cases {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"cases: {missing} is not set; run through signoff", file=sys.stderr)
        return 2

    overrides, cases = BENCHES[bench]
    base = DEFAULTS | overrides
    workers = int(os.environ.get("BHANU_CASE_JOBS", "1"))
    convergence = os.environ.get("BHANU_CONVERGENCE") == "1"

    try:
        if callable(cases):
            cases = cases()
        local_sources(folder)
        if bench == "band_pre_layout":
            netlist, devices = pre_layout.rewrite(netlist, folder)
        probes = PROBES.get(bench)
        # The kit's Magic deck extracts no n-well, so the supply cases add
        # the pair's well junction, as the model's supply runs do.
        if bench == "supply_lo":
            netlist, well_area = well.rewrite(netlist, folder)
            probes = PAIR_SPLIT
        context = {"folder": folder, "base": base, "header": header, "netlist": netlist,
                   "code": first_code(), "convergence": convergence, "probes": probes}
        with ThreadPoolExecutor(max_workers=workers) as pool:
            run_cases(pool, cases, context)
            # The compression search steps on from what the runs so far show,
            # up to measure.P1DB_LAST.
            while bench == "p1db" and (power := measure.p1db_next(folder)) is not None:
                run_cases(pool, [p1db_case(power)], context)
    except (CaseError, measure.MeasurementError, pre_layout.NetlistError, well.NetlistError) as error:
        print(f"cases: {error}", file=sys.stderr)
        return 1

    if bench == "band_pre_layout":
        print(f"pre_layout_devices = {devices}")
        return measure.main(["band_pre_layout", str(folder)])
    if bench == "supply_lo":
        print(f"well_area_um2 = {well_area:.6g}")
    return measure.main([bench, str(folder)])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
