# ------------------------------------------------------------------
# test_mim_area.py    MIM area script against a known netlist
# ------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "blocks", "mim_area.py")
SMALL  = os.path.join(ROOT, "tests", "cases", "mim_area_small.spice")
SHEET  = os.path.join(ROOT, "doc", "datasheet.rst")

SMALL_AREA_UM2  = 2 * (4 * 10 * 20 + 2 * 5 * 5) + 30 * 30 + 100 * 100
RECOMMENDED_UM2 = 174800


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)],
                          capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


# ------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------

def test_known_answer():
    result = run("--top", "top", SMALL)
    assert result.returncode == 0, result.stderr

    values = figures(result.stdout)
    assert SMALL_AREA_UM2 == 12600
    assert values["mim_area_um2"] == SMALL_AREA_UM2
    assert values["mim_recommended_um2"] == RECOMMENDED_UM2
    assert math.isclose(values["mim_ratio"], SMALL_AREA_UM2 / RECOMMENDED_UM2, abs_tol=1e-4)


def test_each_size_counted():
    result = run("--top", "top", SMALL)
    rows = [line.split() for line in result.stdout.splitlines() if re.match(r"^\s*\d", line)]
    counts = {(float(width), float(length)): int(count) for width, length, count, _ in rows}
    assert counts == {(100.0, 100.0): 1, (30.0, 30.0): 1, (10.0, 20.0): 8, (5.0, 5.0): 4}


def test_lower_cell():
    result = run("--top", "leaf", SMALL)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["mim_area_um2"] == 850


# ------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    result = run("--top", "top", tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_cell_defined_twice_fails(tmp_path):
    copy = tmp_path / "copy.spice"
    copy.write_text(".subckt leaf a b\nXC a b cap_cmim w=1u l=1u m=1\n.ends leaf\n")
    result = run("--top", "top", SMALL, copy)
    assert result.returncode != 0
    assert f"{copy}:1: cell leaf is defined twice" in result.stderr
    assert "mim_area_um2" not in result.stdout


def test_missing_top_fails():
    result = run("--top", "bhanu", SMALL)
    assert result.returncode != 0
    assert "bhanu is not defined" in result.stderr


@pytest.mark.parametrize("name, body, message", [
    ("no_length", "XC a b cap_cmim w=10u m=1", "has no l"),
    ("text", "XC a b cap_cmim w=ten l=10u m=1", "not a number"),
    ("empty", "XC a b cap_cmim w= l=10u m=1", "has no value"),
    ("half", "XC a b cap_cmim w=10u l=10u m=0.5", "not a whole count"),
    ("undefined", "XC a b caps", "cell caps is not defined"),
    ("nothing", "XR a b a rppd w=1u l=1u", "holds no cap_cmim"),
])
def test_garbled_netlist_fails(tmp_path, name, body, message):
    path = tmp_path / f"{name}.spice"
    path.write_text(f".subckt top a b\n{body}\n.ends top\n")
    result = run("--top", "top", path)
    assert result.returncode != 0
    assert message in result.stderr
    assert "mim_area_um2" not in result.stdout


# ------------------------------------------------------------------
# The whole IP
# ------------------------------------------------------------------

# The recipe must pass each leaf once, and the datasheet quotes its figures
def test_make_target_gives_the_datasheet_figures():
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    result = subprocess.run(["make", "-s", "--no-print-directory", "mim-area"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)

    with open(SHEET) as sheet:
        text = sheet.read()
    area = re.search(r"^MIM of the whole IP\s+([\d,]+) um2\s+make mim-area$", text, re.M)
    ratio = re.search(r"The MIM total is ([\d.]+) times", text)
    assert area and ratio, "the datasheet quotes no MIM total"
    assert values["mim_area_um2"] == float(area.group(1).replace(",", ""))
    assert f"{values['mim_ratio']:.3f}" == ratio.group(1)
