# ------------------------------------------------------------------
# blocks.py    Block runs behind the model, through ngspice
# ------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
TABLE = ROOT / "logic" / "bhanu_coefficients.svh"

DAC_LINES = 31
CODES     = 32
FIGURE    = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
PROBLEM   = re.compile(r"(?im)^(?:error.*|.*timestep too small.*|.*simulation interrupted.*"
                       r"|.*no such vector.*|.*doAnalyses: .*|.*measure .* failed.*)$")


class BlockError(Exception):
    pass


# ------------------------------------------------------------------
# Coefficient table
# ------------------------------------------------------------------

def read_table(path=TABLE):
    """The 32 tail codes of the generated coefficient table, in window order."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    entries = re.findall(r"5'd(\d+)\s*:\s*coefficient\s*=\s*5'd(\d+)\s*;", path.read_text())
    table = {}
    for index, code in entries:
        if int(index) in table:
            raise BlockError(f"{path}: index {index} appears twice")
        table[int(index)] = int(code)
    if sorted(table) != list(range(CODES)):
        raise BlockError(f"{path}: the table does not hold indices 0 to {CODES - 1}")
    return [table[index] for index in range(CODES)]


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def code_lines(code):
    """Static DAC lines for tail code code: on0 to on(code-1) high."""
    if not 0 <= code < CODES:
        raise BlockError(f"tail code {code} lies outside 0 to {CODES - 1}")
    return "\n".join(f"von{unit:<3d} on{unit:<3d} 0 {'{vdd}' if unit < code else '0'}"
                     for unit in range(DAC_LINES))


def deck(name, header, netlist, parameters, extra=""):
    """Deck of block run name: the signoff header and netlist, which holds the core, parameters, then the body."""
    body = (DECKS / f"{name}.sp").read_text().split("\n", 1)
    params = "\n".join(f".param {key} = {value}" for key, value in parameters.items())
    return (f"{body[0]}\n.include {header}\n.include {netlist}\n"
            f"{params}\n{extra}\n{body[1]}")


def read_figures(text, source):
    """name = number lines of an ngspice log; a name printed twice or a value that is not finite fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BlockError(f"{source}: {name} is not a number ({value})") from None
        if not math.isfinite(number):
            raise BlockError(f"{source}: {name} is {value}")
        if name in figures:
            raise BlockError(f"{source}: {name} is printed twice")
        figures[name] = number
    return figures


def run(folder, label, text, needed):
    """Runs one deck in folder and returns its figures; any ngspice problem or missing figure fails."""
    folder = Path(folder)
    deck_path = folder / f"{label}.sp"
    log_path = folder / f"{label}.log"
    deck_path.write_text(text)
    with open(log_path, "w") as stream:
        process = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=stream,
                                 stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace")
    problems = PROBLEM.findall(log)
    if problems:
        raise BlockError(f"{log_path}: {problems[0].strip()}")
    if process.returncode != 0:
        raise BlockError(f"{log_path}: ngspice exited with {process.returncode}")
    figures = read_figures(log, log_path)
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BlockError(f"{log_path}: {', '.join(missing)} not printed")
    return figures


def environment():
    """Header, netlist and run folder of a command bench run by signoff."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise BlockError(f"{missing.args[0]} is not set; run through signoff") from None
