# ------------------------------------------------------------------
# runs.py    Block runs of one corner, gathered into model parameters
# ------------------------------------------------------------------

import math
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import blocks, mixer

GM_DECK      = blocks.ROOT / "benches" / "blocks" / "gm_code.sp"
TONE_DBM     = -20.0
MID_DROP     = 0.12
LEAK_SPLIT   = 0.04
LO_PERIODS   = 20
LO_STEPS     = 100
RELTOL       = 2e-3
GATE_NOISE   = 1e6
BOLTZMANN    = 1.380649e-23
SOURCE_OHMS  = 50.0


class Runner:
    """Runs the block decks of one corner in one folder, one ngspice process at a time
    unless BHANU_CASE_JOBS allows more."""

    def __init__(self, folder, header, netlist, vdd, temp):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.temp = temp
        self.jobs = int(os.environ.get("BHANU_CASE_JOBS", "1"))
        self.convergence = os.environ.get("BHANU_CONVERGENCE") == "1"

    def run(self, name, label, parameters, needed, code=None):
        extra = blocks.code_lines(code) if code is not None else ""
        if self.convergence:
            extra += f"\n.option reltol={RELTOL / 2:g}"
        text = blocks.deck(name, self.header, self.netlist, parameters, extra)
        folder = self.folder / label
        folder.mkdir(parents=True, exist_ok=True)
        return folder, blocks.run(folder, label, text, needed)

    def steps(self):
        """Time steps per LO period, doubled with reltol halved in a convergence run."""
        return 2 * LO_STEPS if self.convergence else LO_STEPS

    def each(self, function, items):
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(function, items))

    # --------------------------------------------------------------
    # gm against tail code
    # --------------------------------------------------------------

    def gm(self):
        title, body = GM_DECK.read_text().split("\n", 1)
        text = f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}"
        folder = self.folder / "gm_code"
        folder.mkdir(parents=True, exist_ok=True)
        needed = [f"gm_{code}" for code in range(blocks.CODES)]
        figures = blocks.run(folder, "gm_code", text, needed)
        gm = {code: figures[f"gm_{code}"] for code in range(blocks.CODES)}
        if not all(value > 0 for value in gm.values()):
            raise blocks.BlockError(f"{folder}: a gm is not positive")
        return gm

    # --------------------------------------------------------------
    # Conversion, leak, load and follower
    # --------------------------------------------------------------

    def conversion(self, codes, lo_hz):
        amplitude = mixer.tone_amplitude(TONE_DBM)

        def one(item):
            code, phase = item
            _, figures = self.run("conversion", f"conversion_{lo_hz / 1e6:g}mhz_{code}_{phase}",
                                  {"flo": f"{lo_hz:g}", "arf": f"{amplitude:.6g}", "prf": phase,
                                   "vdrop": MID_DROP, "vsplit": 0, "naverage": LO_PERIODS,
                                   "steps": self.steps()},
                                  ["conversion_current", "common_current", "gate_amplitude"], code)
            return figures

        items = [(code, phase) for code in codes for phase in (0, 90)]
        results = dict(zip(items, self.each(one, items)))
        conversions = {code: mixer.Conversion(results[(code, 0)]["conversion_current"],
                                              results[(code, 90)]["conversion_current"], amplitude)
                       for code in codes}
        common = float(np.mean([figures["common_current"] for figures in results.values()]))
        gate_ratio = float(np.mean([figures["gate_amplitude"] for figures in results.values()])) / amplitude
        return conversions, common, gate_ratio

    def leak(self, code, lo_hz):
        """Differential conductance across the loads from a split between them, with no RF."""
        _, figures = self.run("conversion", f"leak_{lo_hz / 1e6:g}mhz",
                              {"flo": f"{lo_hz:g}", "arf": 0, "prf": 0, "vdrop": MID_DROP,
                               "vsplit": LEAK_SPLIT, "naverage": LO_PERIODS, "steps": self.steps()},
                              ["conversion_current"], code)
        return -figures["conversion_current"] / LEAK_SPLIT

    def load(self, sel, code):
        _, figures = self.run("load", f"load_sel{sel}", {"sel": sel, "vdrop": MID_DROP},
                              ["load_capacitance"], code)
        capacitance = figures["load_capacitance"]
        if not capacitance > 0:
            raise blocks.BlockError(f"load capacitance at sel {sel} is {capacitance:.4g} F")
        return capacitance

    def follower(self, level):
        _, figures = self.run("follower", "follower", {"level": f"{level:.6g}"},
                              ["follower_gain", "follower_offset"])
        if not 0 < figures["follower_gain"] < 1.2:
            raise blocks.BlockError(f"follower gain {figures['follower_gain']:.4g} is implausible")
        return figures["follower_gain"], figures["follower_offset"]

    # --------------------------------------------------------------
    # Large-signal law and noise
    # --------------------------------------------------------------

    def transfer(self, codes):
        def one(code):
            folder, figures = self.run("transfer", f"transfer_{code}", {"vdrop": MID_DROP},
                                       ["common_current"], code)
            voltage, current = read_columns(folder / "transfer.dat", "pair")
            return code, mixer.Transfer(voltage, current, figures["common_current"])
        return dict(self.each(one, sorted(set(codes))))

    def noise(self, codes, level):
        def one(code):
            folder, figures = self.run("noise", f"noise_{code}", {"vdrop": MID_DROP, "level": f"{level:.6g}"},
                                       ["gate_noise"], code)
            check_gate_noise(figures["gate_noise"], self.temp, folder)
            core = read_columns(folder / "core_noise.dat", "onoise_spectrum")
            buffer = read_columns(folder / "buffer_noise.dat", "onoise_spectrum")
            return code, core, buffer
        results = self.each(one, sorted(set(codes)))
        return {code: core for code, core, _ in results}, results[0][2]


# ------------------------------------------------------------------
# Files and checks
# ------------------------------------------------------------------

def read_columns(path, column):
    """Frequency or sweep column and one named column of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise blocks.BlockError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise blocks.BlockError(f"{path} holds fewer than two rows")
    header = lines[0]
    if column not in header:
        raise blocks.BlockError(f"{path}: column {column} is missing")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError:
        raise blocks.BlockError(f"{path}: a row is not numeric") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise blocks.BlockError(f"{path}: rows do not match the header or hold NaN")
    return table[:, 0], table[:, header.index(column)]


def check_gate_noise(measured, temp_c, where):
    """The gates see the 50 ohm source against the rppd termination, about 25 ohm.

    A termination whose resistors make no noise in .noise leaves the source's
    own noise halved by the divider, 0.71 times this figure, so anything under
    0.85 times fails.
    """
    expected = math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * SOURCE_OHMS / 2)
    if not 0.85 * expected < measured < 1.25 * expected:
        raise blocks.BlockError(f"{where}: gate noise {measured:.4g} V/rtHz against {expected:.4g} "
                                f"for 25 ohm; the termination's resistors may be silent in .noise")


def corner_environment():
    """Supply and temperature of the corner that signoff runs."""
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise blocks.BlockError("SIGNOFF_VDD or SIGNOFF_TEMP is not set; run through signoff") from None


# ------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------

def gathered(runner, lo_hz, sel=0, clock=128e6):
    """Model parameters of one corner at lo_hz, for the tone comparison."""
    table = blocks.read_table()
    gm = runner.gm()
    codes = sorted({table[0], table[len(table) // 4], max(table)}, key=lambda code: gm[code])
    conversions, common, gate_ratio = runner.conversion(codes, lo_hz)
    capacitance = runner.load(sel, max(table))
    leak = runner.leak(max(table), lo_hz)
    level = runner.vdd - common * len(table) / clock / capacitance
    follower, offset = runner.follower(level)
    corner = mixer.Corner(table, gm, conversions, capacitance, leak, follower, offset, clock)
    return corner, {"common": common, "gate_ratio": gate_ratio, "level": level}


def clean(folder):
    """Empties a run folder of old block runs."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
