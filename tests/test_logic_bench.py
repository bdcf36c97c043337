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

ROOT   = Path(__file__).resolve().parent.parent
LOGIC  = ROOT / "logic"
CASES  = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
FAULT  = FAULTS / "short_window.patch"
TABLE  = LOGIC / "bhanu_coefficients.svh"
RECORD = LOGIC / "gm_code_typical.csv"


def require_tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not installed, so the sequencer bench cannot run")


def logic_copy(folder, table=TABLE, patch=None):
    folder.mkdir()
    shutil.copy(LOGIC / "bhanu_sequencer.sv", folder)
    shutil.copy(table, folder / "bhanu_coefficients.svh")
    shutil.copy(RECORD, folder)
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
# Generated codes
# ------------------------------------------------------------------

def test_committed_table_matches_generator():
    assert logic_bench.generated_codes(RECORD) == logic_bench.read_table(TABLE)


def test_table_differences_known_answer():
    table = list(range(32))
    codes = list(table)
    codes[31], codes[4] = 30, 5
    assert logic_bench.table_differences(table, codes) == [
        "bhanu_coefficients.svh: entry 4 is code 4, the generator gives 5 from gm_code_typical.csv",
        "bhanu_coefficients.svh: entry 31 is code 31, the generator gives 30 from gm_code_typical.csv",
    ]


@pytest.mark.parametrize("old, new, message", [
    ("\ncode,gm\n", "\ncode,id\n", "header"),
    ("\n9,", "\n#9,", r"missing codes \[9\]"),
    ("\n9,6.791880e-04\n", "\n9,n/a\n", "not numeric"),
    ("\n9,6.791880e-04\n", "\n9,6.791880e-04,1\n", "3 fields"),
    ("\n9,6.791880e-04\n", "\n9,6.583730e-04\n", "does not rise from code 8"),
])
def test_garbled_record_fails(tmp_path, old, new, message):
    text = RECORD.read_text()
    assert old in text
    path = tmp_path / "gm.csv"
    path.write_text(text.replace(old, new))
    with pytest.raises(logic_bench.BenchError, match=f"^gm record .*{message}"):
        logic_bench.generated_codes(path)


def test_empty_record_fails(tmp_path):
    path = tmp_path / "gm.csv"
    path.write_text("")
    with pytest.raises(logic_bench.BenchError, match="empty"):
        logic_bench.generated_codes(path)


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
    # The RTL and the model are both given the case table here, so the
    # table checks are the only ones that can fail.
    require_tool("iverilog")
    logic = logic_copy(tmp_path / "logic", table=CASES / case)
    logic_bench.write_memory(logic_bench.read_table(CASES / case), tmp_path / logic_bench.MEMORY)
    image = logic_bench.compile_program("sequencer_tb", "sequencer_tb.sv", logic, tmp_path)
    assert logic_bench.run_program("sequencer_tb", image, ["failures"], tmp_path) == {"failures": 1}


def test_edited_table_fault_is_caught(tmp_path):
    logic = logic_copy(tmp_path / "logic", patch=FAULTS / "table_entry_edited.patch")
    result = run_driver(tmp_path, logic)
    assert figures(result)["failures"] > 0
    assert "entry 5 is code 9, the generator gives 8" in result.stderr


@pytest.mark.parametrize("entries, old, new", [((5, 26), 8, 9), ((0, 31), 2, 1)])
def test_symmetric_table_edit_is_caught(tmp_path, entries, old, new):
    text = TABLE.read_text()
    for index in entries:
        line = f"5'd{index:<2d}: coefficient = 5'd{old:<2d};"
        assert line in text
        text = text.replace(line, f"5'd{index:<2d}: coefficient = 5'd{new:<2d};")
    table = tmp_path / "table.svh"
    table.write_text(text)

    logic = logic_copy(tmp_path / "logic", table=table)
    result = run_driver(tmp_path, logic)
    assert figures(result)["failures"] > 0
    for index in entries:
        assert f"entry {index} is code {new}, the generator gives {old}" in result.stderr


@pytest.mark.parametrize("fault", ["short_window.patch", "table_entry_edited.patch"])
def test_fault_applies_to_product(fault):
    result = subprocess.run(["git", "apply", "--check", str(FAULTS / fault)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_missing_record_fails(tmp_path):
    logic = logic_copy(tmp_path / "logic")
    (logic / "gm_code_typical.csv").unlink()
    result = run_driver(tmp_path, logic)
    assert result.returncode != 0
    assert "gm_code_typical.csv: no such file" in result.stderr
    assert "failures =" not in result.stdout


def test_garbled_record_stops_bench(tmp_path):
    logic = logic_copy(tmp_path / "logic")
    record = logic / "gm_code_typical.csv"
    record.write_text(record.read_text().replace("\n9,6.791880e-04", "\n9,n/a"))
    result = run_driver(tmp_path, logic)
    assert result.returncode != 0
    assert "gm record" in result.stderr and "not numeric" in result.stderr
    assert "failures =" not in result.stdout


def test_unknown_output_count_known_answer(tmp_path):
    logic = logic_copy(tmp_path / "logic", patch=CASES / "logic_capen_unwritten.patch")
    result = figures(run_driver(tmp_path, logic))
    assert result["unknown_outputs"] == 1
    assert result["failures"] > 0


def test_first_reset_edge_is_checked(tmp_path):
    # capen[2:0] of trial 0 are unknown after the first reset edge only
    logic = logic_copy(tmp_path / "logic", patch=CASES / "logic_capen_reset_en.patch")
    result = run_driver(tmp_path, logic)
    assert figures(result)["unknown_outputs"] == 3
    assert "sequencer_reset_tb: 3 unknown_outputs" in result.stderr
    assert "UNKNOWN trial 0 at 5.859 ns: output bit 31 is x" in result.stderr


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
