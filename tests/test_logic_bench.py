# ------------------------------------------------------------------
# test_logic_bench.py    Sequencer bench driver and its checkers
# ------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import logic_bench

ROOT  = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "short_window.patch"
TABLE = LOGIC / "bhanu_coefficients.svh"


def require_tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not installed, so the sequencer bench cannot run")


def logic_copy(folder, table=TABLE, patch=None):
    folder.mkdir()
    shutil.copy(LOGIC / "bhanu_sequencer.sv", folder)
    shutil.copy(table, folder / "bhanu_coefficients.svh")
    if patch:
        result = subprocess.run(["patch", "-p2", "-i", str(patch)], cwd=folder,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return folder


def run_driver(tmp_path, logic=LOGIC, environment=None):
    require_tool("iverilog")
    command = [sys.executable, "-m", "benches.logic_bench", "--logic", str(logic),
               "--folder", str(tmp_path / "run")]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)


def figures(result):
    assert result.returncode == 0, result.stderr
    return logic_bench.parse_figures(result.stdout, ["failures", "unknown_outputs"])


# ------------------------------------------------------------------
# Figure lines
# ------------------------------------------------------------------

def test_figures_are_read():
    log = "checks = 12\nfailures = 3\n$finish called\nunknown_outputs = 0\n"
    assert logic_bench.parse_figures(log, ["failures", "unknown_outputs"]) == \
        {"failures": 3, "unknown_outputs": 0}


@pytest.mark.parametrize("log, message", [
    ("unknown_outputs = 0\n", "no 'failures = N' line"),
    ("failures: 3\n", "no 'failures = N' line"),
    ("failures = 3x\n", "garbled"),
    ("failures = -1\n", "garbled"),
    ("failures = \n", "garbled"),
    ("failures = 0\nfailures = 2\n", "2 'failures' lines"),
])
def test_bad_figure_line_fails(log, message):
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.parse_figures(log, ["failures"])


@pytest.mark.parametrize("line, alarm", [
    ("WARNING: x.sv:3: $readmemh(c.hex): Not enough words in the file", True),
    ("ERROR: x.sv:3: $readmemh: Unable to open c.hex for reading.", True),
    ("FATAL: x.sv:29: no +coefficients=FILE given", True),
    ("x.sv:238: $finish called at 15140086 (1ps)", False),
    ("FAIL 560.511 ns: edge 32: hold 1, expected 0", False),
])
def test_simulator_alarms(line, alarm):
    assert bool(logic_bench.ALARM.search(f"checks = 1\n{line}\n")) == alarm


# ------------------------------------------------------------------
# Table reader
# ------------------------------------------------------------------

def test_product_table_is_read():
    codes = logic_bench.read_table(TABLE)
    assert len(codes) == 32
    assert (codes[0], codes[1], codes[15], codes[16], codes[31]) == (2, 3, 31, 31, 2)


@pytest.mark.parametrize("old, new, message", [
    ("5'd7 : coefficient = 5'd13;", "", r"no entry for indices \[7\]"),
    ("5'd7 : coefficient = 5'd13;", "5'd7 : coefficient = 13;", "unparsed"),
    ("5'd7 : coefficient = 5'd13;", "5'd7 : coefficient = 5'd40;", "out of range"),
    ("5'd7 : coefficient = 5'd13;", "5'd6 : coefficient = 5'd13;", "index 6 appears twice"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    text = TABLE.read_text()
    assert old in text
    path = tmp_path / "table.svh"
    path.write_text(text.replace(old, new))
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="missing"):
        logic_bench.read_table(tmp_path / "absent.svh")


# ------------------------------------------------------------------
# Reference model
# ------------------------------------------------------------------

def test_model_known_answer(tmp_path):
    require_tool("iverilog")
    codes = [(k + 1) % 32 for k in range(32)]
    logic_bench.write_memory(codes, tmp_path / "coefficients.hex")
    image = tmp_path / "trace.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "logic_model_trace", "-o", str(image),
                    str(CASES / "logic_model_trace.sv"), str(LOGIC / "tb" / "sequencer_model.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image), "+coefficients=coefficients.hex"],
                            cwd=tmp_path, capture_output=True, text=True, check=True)
    lines = [line.split() for line in result.stdout.splitlines() if line[:1].isdigit()]
    assert "start 0" in result.stdout
    assert len(lines) == 40

    for cycle, known, reset_en, hold, capen, therm_n in lines:
        edges = 0 if int(cycle) < 2 else int(cycle) - 1
        code = codes[edges - 1] if 1 <= edges <= 32 else codes[0]
        expected_therm = "".join("1" if unit >= code else "0" for unit in reversed(range(31)))
        assert known == "1"
        assert reset_en == ("1" if edges == 0 else "0"), cycle
        assert hold == ("1" if edges >= 33 else "0"), cycle
        assert capen == ("001" if cycle == "0" else "011"), cycle
        assert therm_n == expected_therm, cycle


# ------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------

def test_product_passes(tmp_path):
    result = run_driver(tmp_path)
    assert result.stdout == "failures = 0\nunknown_outputs = 0\n"


def test_short_window_fault_is_caught(tmp_path):
    logic = logic_copy(tmp_path / "logic", patch=FAULT)
    assert figures(run_driver(tmp_path, logic))["failures"] > 0


@pytest.mark.parametrize("case", ["logic_table_asymmetric.svh", "logic_table_dip.svh",
                                  "logic_table_flat.svh"])
def test_table_checks_known_answer(tmp_path, case):
    logic = logic_copy(tmp_path / "logic", table=CASES / case)
    assert figures(run_driver(tmp_path, logic)) == {"failures": 1, "unknown_outputs": 0}


def test_unknown_output_count_known_answer(tmp_path):
    logic = logic_copy(tmp_path / "logic", patch=CASES / "logic_capen_unwritten.patch")
    result = figures(run_driver(tmp_path, logic))
    assert result["unknown_outputs"] == 1
    assert result["failures"] > 0


def test_compile_error_fails(tmp_path):
    logic = logic_copy(tmp_path / "logic")
    rtl = logic / "bhanu_sequencer.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    result = run_driver(tmp_path, logic)
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr
    assert "failures =" not in result.stdout


def test_missing_rtl_fails(tmp_path):
    (tmp_path / "logic").mkdir()
    result = run_driver(tmp_path, tmp_path / "logic")
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = run_driver(tmp_path, environment=environment)
    assert result.returncode != 0
    assert "iverilog is not installed" in result.stderr
    assert "failures =" not in result.stdout


def test_missing_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "benches.logic_bench"], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
