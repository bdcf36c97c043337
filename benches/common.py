# ------------------------------------------------------------------
# common.py    Helpers shared by the benches, the model and the flow
# ------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
TABLE = ROOT / "logic" / "bhanu_coefficients.svh"
CODES = 32

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
ENTRY  = re.compile(r"5'd(\d+)\s*:\s*coefficient\s*=\s*5'd(\d+)\s*;")
PROBLEM = re.compile(r"(?im)^(?:error.*|.*timestep too small.*|.*simulation interrupted.*"
                     r"|.*no such vector.*|.*doAnalyses: .*|.*measure .* failed.*)$")


class RunError(Exception):
    pass


# ------------------------------------------------------------------
# Numbers and figures
# ------------------------------------------------------------------

def number(text, where, error=RunError):
    """A finite float from text; anything else raises error."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: '{text}' is not finite")
    return value


def read_figures(text, source, strict=False, error=RunError):
    """The 'name = number' lines of a log, by name. strict fails on any other line.

    A name printed twice or a value that is not a finite number fails.
    """
    figures = {}
    for count, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        found = FIGURE.match(line.strip())
        if not found:
            if strict:
                raise error(f"{source}: line {count} is not a figure: {line.strip()[:80]}")
            continue
        name, value = found.groups()
        figure = number(value, f"{source}: {name}", error)
        if name in figures:
            raise error(f"{source}: {name} is printed twice")
        figures[name] = figure
    return figures


# ------------------------------------------------------------------
# signoff's run and the coefficient table
# ------------------------------------------------------------------

def environment(error=RunError):
    """Header, netlist and run folder of a command bench run by signoff."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise error(f"{missing.args[0]} is not set; run through signoff") from None


def read_table(path=TABLE, error=RunError):
    """The 32 tail codes of the generated coefficient table, in window order."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing")
    table = {}
    for index, code in ENTRY.findall(path.read_text()):
        if int(index) in table:
            raise error(f"{path}: index {index} appears twice")
        table[int(index)] = int(code)
    if sorted(table) != list(range(CODES)):
        raise error(f"{path}: the table does not hold indices 0 to {CODES - 1}")
    return [table[index] for index in range(CODES)]


def run_deck(folder, label, text, needed):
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
        raise RunError(f"{log_path}: {problems[0].strip()}")
    if process.returncode != 0:
        raise RunError(f"{log_path}: ngspice exited with {process.returncode}")
    figures = read_figures(log, log_path)
    missing = [name for name in needed if name not in figures]
    if missing:
        raise RunError(f"{log_path}: {', '.join(missing)} not printed")
    return figures
