# ------------------------------------------------------------------
# blocks.py    Block runs behind the model, through ngspice
# ------------------------------------------------------------------

from pathlib import Path

from benches import common

ROOT  = common.ROOT
DECKS = Path(__file__).resolve().parent / "decks"
TABLE = common.TABLE

DAC_LINES = 31
CODES     = common.CODES


# The model's callers take these from here: the run error, the table, the
# figures of a log, signoff's environment and one ngspice run
BlockError   = common.RunError
read_table   = common.read_table
read_figures = common.read_figures
environment  = common.environment
run          = common.run_deck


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
