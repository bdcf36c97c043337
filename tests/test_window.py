# ------------------------------------------------------------------
# test_window.py   window shape and rejection figures
# ------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))
import window  # noqa: E402

START  = 20e-9
PERIOD = 1 / 128e6
LENGTH = 32 * PERIOD
STEP   = 50e-12


def record(shape, delay=0.0, scale=1e-3):
    time = np.arange(0, START + 36 * PERIOD, STEP)
    marker = ((time >= START) & (time <= START + LENGTH)).astype(float)
    gm = scale * shape(time - delay)
    return {"time": time, "gm": gm, "code": np.zeros_like(time), "win": marker}


def raised(time):
    return window.ideal(time, START, LENGTH)


def flat(time):
    return ((time >= START) & (time <= START + LENGTH)).astype(float)


def write(path, columns, rows):
    path.write_text(" ".join(columns) + "\n" + "".join(" ".join(map(str, row)) + "\n" for row in rows))


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

def test_ideal_window_matches_itself():
    values = window.figures(record(raised))
    assert values["window_rejection_db"] == pytest.approx(values["ideal_rejection_db"], abs=0.01)
    assert values["window_lag_cycles"] == pytest.approx(0, abs=0.01)
    assert values["window_rms_pct"] < 0.5
    assert values["window_first"] == pytest.approx(0.5024, abs=0.002)
    assert values["window_last"] == pytest.approx(0.5024, abs=0.002)
    assert values["window_peak_ms"] == pytest.approx(1.0, rel=1e-3)


def test_flat_window_gives_its_rejection():
    # 2.5 cycles of 10 MHz in 250 ns: the worst start phase is 90 degrees,
    # and the ratio is 2 pi 10 MHz 250 ns / 2.
    values = window.figures(record(flat))
    expected = 20 * math.log10(2 * math.pi * 10e6 * LENGTH / 2)
    assert values["window_rejection_db"] == pytest.approx(expected, abs=0.1)
    assert values["window_rejection_db"] < values["ideal_rejection_db"] - 3


def test_lag_has_its_sign_and_size():
    late = window.figures(record(raised, delay=PERIOD))
    early = window.figures(record(raised, delay=-0.5 * PERIOD))
    assert late["window_lag_cycles"] == pytest.approx(1.0, abs=0.05)
    assert early["window_lag_cycles"] == pytest.approx(-0.5, abs=0.05)


def test_scale_moves_the_peak_only():
    single = window.figures(record(raised, scale=1e-3))
    double = window.figures(record(raised, scale=2e-3))
    assert double["window_peak_ms"] == pytest.approx(2 * single["window_peak_ms"], rel=1e-6)
    assert double["window_rejection_db"] == pytest.approx(single["window_rejection_db"], abs=1e-6)


def test_worst_start_phase_is_taken_in_either_order():
    time = np.linspace(0, LENGTH, 2001)
    gm = flat(time + START)
    forward = window.rejection_db(time, gm, 0.0)
    saved = window.START_PHASES
    try:
        window.START_PHASES = tuple(reversed(saved))
        backward = window.rejection_db(time, gm, 0.0)
    finally:
        window.START_PHASES = saved
    assert forward == pytest.approx(backward, abs=1e-9)


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------

def test_reversed_input_fails():
    with pytest.raises(window.WindowError):
        window.figures(record(raised, scale=-1e-3))


def test_missing_marker_fails():
    data = record(raised)
    data["win"] = np.zeros_like(data["time"])
    with pytest.raises(window.WindowError):
        window.figures(data)


def test_missing_file_fails(tmp_path):
    with pytest.raises(window.WindowError):
        window.read_window(str(tmp_path / "window.dat"))
    assert window.main([str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "window.dat"
    write(path, ["time", "gm", "code", "win"], [[0, 1, 2, "x"]] * 200)
    with pytest.raises(window.WindowError):
        window.read_window(str(path))
    write(path, ["time", "gm", "win"], [[0, 1, 2]] * 200)
    with pytest.raises(window.WindowError):
        window.read_window(str(path))


def test_whole_run_from_a_file(tmp_path, capsys):
    data = record(raised)
    rows = zip(data["time"], data["gm"], data["code"], data["win"])
    write(tmp_path / "window.dat", ["time", "gm", "code", "win"], rows)
    assert window.main([str(tmp_path)]) == 0
    assert "window_rejection_db = " in capsys.readouterr().out
