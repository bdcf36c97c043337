# ------------------------------------------------------------------
# logic_bench.py    Sequencer bench and reset test in Icarus
# ------------------------------------------------------------------

import argparse
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
LOGIC      = ROOT / "logic"
TESTBENCH  = LOGIC / "tb"
RTL        = "bhanu_sequencer.sv"
TABLE      = "bhanu_coefficients.svh"
RECORD     = "gm_code_typical.csv"
GENERATOR  = LOGIC / "gen_coefficients.py"
MEMORY     = "coefficients.hex"
WINDOW     = 32
CODE_LIMIT = 32

# top module, bench file and the figures it prints
PROGRAMS = [
    ("sequencer_tb",       "sequencer_tb.sv",       ["failures"]),
    ("sequencer_reset_tb", "sequencer_reset_tb.sv", ["unknown_outputs", "failures"]),
]
MODEL = "sequencer_model.sv"

ENTRY = re.compile(r"^\s*5'd(\d+)\s*:\s*coefficient\s*=\s*5'd(\d+)\s*;")
ALARM = re.compile(r"^(ERROR|WARNING|FATAL)\b|\bsorry\b", re.MULTILINE)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------
# Coefficient table
# ------------------------------------------------------------------

def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")

    codes = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if "coefficient =" not in line or line.strip().startswith("default"):
            continue
        found = ENTRY.match(line)
        if not found:
            raise BenchError(f"{path}:{number}: unparsed table line: {line.strip()}")
        index, code = int(found.group(1)), int(found.group(2))
        if index in codes:
            raise BenchError(f"{path}:{number}: index {index} appears twice")
        if index >= WINDOW or code >= CODE_LIMIT:
            raise BenchError(f"{path}:{number}: index {index} or code {code} is out of range")
        codes[index] = code

    missing = [index for index in range(WINDOW) if index not in codes]
    if missing:
        raise BenchError(f"{path}: no entry for indices {missing}")
    return [codes[index] for index in range(WINDOW)]


def generated_codes(record):
    if not GENERATOR.is_file():
        raise BenchError(f"{GENERATOR} is missing")
    spec = importlib.util.spec_from_file_location("gen_coefficients", GENERATOR)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)

    try:
        gm = generator.read_gm(str(record))
    except generator.CoefficientError as error:
        raise BenchError(f"gm record {error}")
    return [code for _, code, _, _ in generator.choose_codes(gm)]


def table_differences(table, codes):
    return [f"{TABLE}: entry {index} is code {entry}, the generator gives {code} from {RECORD}"
            for index, (entry, code) in enumerate(zip(table, codes)) if entry != code]


def write_memory(codes, path):
    Path(path).write_text("".join(f"{code:02x}\n" for code in codes))


# ------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------

def parse_figures(text, names):
    figures = {}
    for name in names:
        lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
        if not lines:
            raise BenchError(f"no '{name} = N' line")
        if len(lines) > 1:
            raise BenchError(f"{len(lines)} '{name}' lines")
        found = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if not found:
            raise BenchError(f"garbled line '{lines[0]}'")
        figures[name] = int(found.group(1))
    return figures


# ------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def compile_program(top, bench, logic, folder):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-I", str(logic), "-s", top, "-o", str(image),
               str(TESTBENCH / bench), str(TESTBENCH / MODEL), str(logic / RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    messages = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or messages or not image.is_file():
        raise BenchError(f"iverilog failed on {top} (exit {result.returncode}):\n{messages}")
    return image


def run_program(top, image, names, folder):
    result = subprocess.run([tool("vvp"), "-n", str(image), f"+coefficients={MEMORY}"],
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {top} (exit {result.returncode}):\n{log[-2000:]}")
    alarm = ALARM.search(log)
    if alarm:
        raise BenchError(f"vvp reported a problem on {top}:\n{log[-2000:]}")

    for line in log.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(f"{top}: {line}", file=sys.stderr)
    return parse_figures(log, names)


def run_bench(logic, folder):
    logic, folder = Path(logic).resolve(), Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not (logic / RTL).is_file():
        raise BenchError(f"{logic / RTL} is missing")

    # The model takes its codes from the generator, never from the table
    # that the RTL includes, so that a table edited by hand fails the bench.
    codes = generated_codes(logic / RECORD)
    for line in table_differences(read_table(logic / TABLE), codes):
        print(f"logic_bench: {line}", file=sys.stderr)
    write_memory(codes, folder / MEMORY)

    totals = {"failures": 0, "unknown_outputs": 0}
    for top, bench, names in PROGRAMS:
        image = compile_program(top, bench, logic, folder)
        figures = run_program(top, image, names, folder)
        print(f"{top}: " + ", ".join(f"{figures[name]} {name}" for name in names), file=sys.stderr)
        for name in names:
            totals[name] += figures[name]
    return totals


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sequencer bench and reset test in Icarus")
    parser.add_argument("--logic", default=str(LOGIC),
                        help=f"folder holding {RTL}, {TABLE} and {RECORD} "
                             "(default: the project's logic folder)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("logic_bench: SIGNOFF_DIR is not set and no --folder was given", file=sys.stderr)
        return 2

    try:
        totals = run_bench(args.logic, args.folder)
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {totals['failures']}")
    print(f"unknown_outputs = {totals['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
