# ------------------------------------------------------------------
# test_measure.py    Tests of the bench measurements
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys

import numpy as np
import pytest

from benches import measure, sweep_record
from benches.measure import MeasurementError
from benches.sweep_record import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VDD    = 1.2
PERIOD = 10e-9
STEP   = 0.1e-9
RAMP   = 0.2e-9
RIPPLE = 100e6      # one period a clock cycle, so a held average cancels it
START_P = 2.0e-3
START_N = 3.0e-3


# ------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------

def edge_knots(edges, start_high):
    level = VDD if start_high else 0.0
    times, levels = [0.0], [level]
    for edge in edges:
        times += [edge - RAMP / 2, edge + RAMP / 2]
        levels += [level, VDD - level]
        level = VDD - level
    return np.array(times), np.array(levels)


def clock(time):
    return np.where(np.mod(time + STEP / 2, PERIOD) < PERIOD / 2, VDD, 0.0)


def signal_record(holds=((12.5e-3, -40e-3),), reset_cycles=4):
    # Edges sit 0.5 ns after a falling clock edge, on the sample grid.
    rise = (reset_cycles + 0.5) * PERIOD + 0.5e-9
    edges = []
    for _ in holds:
        edges += [rise, rise + 40 * PERIOD]
        rise += 80 * PERIOD
    stop = edges[-1] + 5e-9
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    rstn = np.interp(time, *edge_knots(edges, start_high=False))

    vif = np.zeros_like(time)
    vload = np.zeros_like(time)
    below_p = np.full_like(time, START_P)
    below_n = np.full_like(time, START_N)
    for index, (hold_if, hold_load) in enumerate(holds):
        window_start, fall = edges[2 * index], edges[2 * index + 1]
        hold_start = window_start + 32 * PERIOD
        ripple = 2e-3 * np.sin(2 * np.pi * RIPPLE * (time - fall) + 0.3)
        ramp = np.clip((time - window_start) / (32 * PERIOD), 0, 1)
        window = (time >= window_start) & (time < hold_start)
        # Reset pulls the loads up some time after rstn falls.
        hold = (time >= hold_start) & (time <= fall + 0.5e-9)
        vif[window] = hold_if * ramp[window]
        vload[window] = hold_load * ramp[window]
        vif[hold] = hold_if + ripple[hold]
        vload[hold] = hold_load + ripple[hold]
        # The loads fall once the window opens, a clock edge after rstn rises.
        opened = time > window_start + PERIOD
        below_p[opened] += 0.3 * (time[opened] - window_start) / PERIOD
        below_n[opened] += 0.2 * (time[opened] - window_start) / PERIOD

    return {"time": time, "vif": vif, "vload": vload, "rstn": rstn, "clk": clock(time),
            "below_p": below_p, "below_n": below_n}


def frame_record():
    first_rise = 2.5 * PERIOD + 0.5e-9
    edges = [first_rise + cycles * PERIOD for cycles in (0, 40, 80, 120)]
    stop = edges[-1] + 5e-9
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    rstn = np.interp(time, *edge_knots(edges, start_high=False))

    # Supply sags while the tail runs, so mean(vdd) * mean(ivdd) is wrong.
    active = rstn / VDD
    vdd = VDD - 0.1 * active
    ivdd = 1e-3 + 1e-3 * active + 0.5e-3 * np.sin(2 * np.pi * time / PERIOD)
    flat = np.ones_like(time)
    return {"time": time, "vsupply": vdd, "isupply": ivdd, "rstn": rstn, "clk": clock(time),
            "vif": 5e-3 * flat, "vload": 6e-3 * flat, "below_p": 1e-3 * flat, "below_n": 0.5e-3 * flat}


def write_record(path, record):
    names = list(record)
    table = np.column_stack([record[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<16}" for name in names).rstrip() + "\n")
        for row in table:
            stream.write(" " + "  ".join(f"{value:.8e}" for value in row) + "\n")


def run_measure(bench, folder, environment=None):
    arguments = [sys.executable, "-m", "benches.measure", bench]
    if folder is not None:
        arguments.append(str(folder))
    env = {name: value for name, value in os.environ.items() if name not in ("SIGNOFF_DIR", "BHANU_SELS")}
    env.update(environment or {})
    return subprocess.run(arguments, cwd=ROOT, env=env, capture_output=True, text=True)


def figures(output):
    lines = output.splitlines()
    for line in lines:
        assert re.fullmatch(r"\w+ = \S+", line), line
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


# ------------------------------------------------------------------
# Clock and held value
# ------------------------------------------------------------------

def test_clock_period():
    assert measure.clock_period(signal_record()) == pytest.approx(PERIOD, rel=1e-9)


def test_held_value_per_column():
    record = signal_record()
    assert measure.held_value(record, "vif") == pytest.approx(12.5e-3, abs=1e-7)
    assert measure.held_value(record, "vload") == pytest.approx(-40e-3, abs=1e-7)


def test_held_value_uses_last_falling_edge():
    record = signal_record(holds=((7.5e-3, 3e-3), (12.5e-3, -40e-3)))
    assert measure.held_value(record, "vif") == pytest.approx(12.5e-3, abs=1e-7)


def test_held_value_needs_a_complete_window():
    record = signal_record()
    late_rise = record["time"] > 20 * PERIOD
    record["rstn"] = np.where(late_rise, record["rstn"], 0.0)
    with pytest.raises(MeasurementError):
        measure.held_value(record, "vif")


def test_held_value_without_rstn_edge_fails():
    record = signal_record()
    record["rstn"] = np.full_like(record["time"], VDD)
    with pytest.raises(MeasurementError):
        measure.held_value(record, "vif")


def test_held_value_without_clock_fails():
    record = signal_record()
    record["clk"] = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError):
        measure.held_value(record, "vif")


def test_truncated_record_has_no_hold():
    record = signal_record()
    keep = record["time"] < 30 * PERIOD
    record = {name: values[keep] for name, values in record.items()}
    with pytest.raises(MeasurementError):
        measure.held_value(record, "vif")


# ------------------------------------------------------------------
# Output, rejection and supply figures
# ------------------------------------------------------------------

@pytest.mark.parametrize("cases", [[4e-3, -5e-3, 2e-3, 1e-3], [1e-3, 2e-3, -5e-3, 4e-3],
                                   [5e-3, -4e-3, 2e-3, 1e-3]])
def test_largest_output_both_orders(cases):
    assert measure.largest_output(cases) == pytest.approx(5e-3, rel=1e-12)


def test_largest_output_of_nothing_fails():
    with pytest.raises(MeasurementError):
        measure.largest_output([])


@pytest.mark.parametrize("cases", [[40e-3, -38e-3, 45e-3], [45e-3, 40e-3, -38e-3], [-38e-3, 45e-3, 40e-3]])
def test_smallest_output_both_orders(cases):
    assert measure.smallest_output(cases) == pytest.approx(38e-3, rel=1e-12)


def test_smallest_output_of_nothing_fails():
    with pytest.raises(MeasurementError):
        measure.smallest_output([])


# ------------------------------------------------------------------
# Bandwidth modes
# ------------------------------------------------------------------

@pytest.mark.parametrize("outputs, expected", [
    ({0: -40e-3, 1: -40.4e-3, 2: -38.8e-3, 3: -40.8e-3}, -3.0),
    ({0: -40e-3, 1: -38.8e-3, 2: -40.4e-3, 3: -41.6e-3}, 4.0),
    ({3: 41.6e-3, 2: 40.4e-3, 1: 38.8e-3, 0: 40e-3}, 4.0),
    ({0: 40e-3, 3: 80e-3}, 100.0),
    ({0: 40e-3, 3: 20e-3}, -50.0),
    ({0: 40e-3, 1: 40e-3, 3: -40e-3}, -200.0),
])
def test_mode_error(outputs, expected):
    assert measure.mode_error(outputs) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("outputs", [{1: 40e-3, 3: 41e-3}, {0: 40e-3}, {0: 0.0, 1: 40e-3}])
def test_mode_error_refuses_bad_outputs(outputs):
    with pytest.raises(MeasurementError):
        measure.mode_error(outputs)


@pytest.mark.parametrize("text, sels", [("0,1,2,3", (0, 1, 2, 3)), ("0,3", (0, 3)), ("3,0", (0, 3))])
def test_selections(text, sels):
    assert measure.selections(text) == sels


@pytest.mark.parametrize("text", ["", "0,x", "1,2", "0", "0,0,3", "0,4", "0;3"])
def test_selections_refuse_garbled_lists(text):
    with pytest.raises(MeasurementError):
        measure.selections(text)


def test_selections_default_to_every_sel(monkeypatch):
    monkeypatch.delenv("BHANU_SELS", raising=False)
    assert measure.selections() == (0, 1, 2, 3)


# ------------------------------------------------------------------
# Start of the window
# ------------------------------------------------------------------

def test_window_start_is_the_clock_edge_after_rstn_rises():
    record = signal_record(reset_cycles=4)
    # rstn rises 0.5 ns after the falling edge at 4.5 periods; clk rises at 5 periods.
    assert measure.window_start(record) == pytest.approx(5 * PERIOD, abs=STEP)


@pytest.mark.parametrize("start_p, start_n", [(2e-3, 3e-3), (3e-3, 2e-3), (-3e-3, 1e-3)])
def test_start_distance_takes_the_farther_load(start_p, start_n):
    record = signal_record()
    record["below_p"] += start_p - START_P
    record["below_n"] += start_n - START_N
    assert measure.start_distance(record) == pytest.approx(3e-3, abs=1e-9)


def test_start_distance_without_rstn_rise_fails():
    record = signal_record()
    record["rstn"] = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError):
        measure.start_distance(record)


# ------------------------------------------------------------------
# Pair margin at the window's opening and end
# ------------------------------------------------------------------

WINDOW = 5 * PERIOD
MARGIN = 0.2

# Dips outside both spans: in reset between rstn's rise and the opening
# edge, just after the opening span, mid-window, just before the end span,
# and in the hold.
OUTSIDE_DIPS = {"margin_m1": [(WINDOW - 0.3 * PERIOD, -0.2), (WINDOW + 16 * PERIOD, -0.1)],
                "margin_m2": [(WINDOW + 2.4 * PERIOD, -0.05), (WINDOW + 29.6 * PERIOD, -0.05),
                              (WINDOW + 32.5 * PERIOD, -0.3)]}
OPENING_DIPS = {"margin_m1": [(WINDOW + 0.9 * PERIOD, 0.034)], "margin_m2": [(WINDOW + 1.5 * PERIOD, 0.05)]}
END_DIPS     = {"margin_m1": [(WINDOW + 30.4 * PERIOD, 0.12)], "margin_m2": [(WINDOW + 31 * PERIOD, 0.094)]}


def margin_record(dips=None, holds=((12.5e-3, -40e-3),)):
    """A record whose pair margins sit at MARGIN but for 2 ns wide dips to the levels given."""
    record = signal_record(holds=holds)
    time = record["time"]
    for column in measure.PAIR_COLUMNS:
        margin = np.full_like(time, MARGIN)
        for listed in (OUTSIDE_DIPS, OPENING_DIPS, END_DIPS, dips or {}):
            for at, level in listed.get(column, []):
                dip = level + (MARGIN - level) * np.abs(time - at) / 1e-9
                margin = np.minimum(margin, dip)
        record[column] = margin
    return record


def test_pair_margins_over_the_opening_and_end():
    assert measure.pair_margins(margin_record()) == pytest.approx((0.034, 0.094), abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.03, 0.045), (0.045, 0.03)])
def test_pair_margins_take_the_thinner_device(first, second):
    dips = {"margin_m1": [(WINDOW + 1.8 * PERIOD, first), (WINDOW + 30.2 * PERIOD, second + 0.04)],
            "margin_m2": [(WINDOW + 0.6 * PERIOD, second), (WINDOW + 31.6 * PERIOD, first + 0.04)]}
    opening, end = measure.pair_margins(margin_record(dips))
    assert opening == pytest.approx(0.03, abs=1e-9)
    assert end == pytest.approx(0.07, abs=1e-9)


def test_pair_margins_read_between_samples():
    """A span edge between samples reads the margin there, not at the next sample inside."""
    record = margin_record()
    opens = measure.window_start(record)
    assert 0.2 < np.mod(opens, STEP) / STEP < 0.8
    record["margin_m1"] = np.where(record["time"] < opens, -0.5, MARGIN)
    opening, _ = measure.pair_margins(record)
    share = np.mod(opens, STEP) / STEP
    assert opening == pytest.approx(-0.5 + share * (MARGIN + 0.5), abs=1e-6)


def test_pair_margins_keep_their_sign():
    dips = {"margin_m2": [(WINDOW + 1.5 * PERIOD, -0.04)]}
    assert measure.pair_margins(margin_record(dips))[0] == pytest.approx(-0.04, abs=1e-9)


def test_pair_margins_of_a_record_that_stops_in_the_window_fail():
    record = margin_record()
    keep = record["time"] < WINDOW + 31 * PERIOD
    with pytest.raises(MeasurementError, match="ends before window cycle 32"):
        measure.pair_margins({name: values[keep] for name, values in record.items()})


def test_pair_margins_without_rstn_rise_fail():
    record = margin_record()
    record["rstn"] = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError):
        measure.pair_margins(record)


# ------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------

def test_open_circuit_amplitude():
    # -20 dBm is 31.6 mV peak across 50 ohm, twice that open circuit.
    assert measure.open_circuit_amplitude(-20) == pytest.approx(63.246e-3, rel=1e-4)
    assert measure.open_circuit_amplitude(-14) == pytest.approx(2 * 63.246e-3, rel=3e-3)


def gain_points(deficits):
    return [(power, 0.6 * 10 ** (deficit / 20)) for power, deficit in deficits]


@pytest.mark.parametrize("points, expected", [
    (gain_points([(-20, 0), (-12, -0.5), (-8, -1.5)]), -10.0),
    (gain_points([(-8, -1.5), (-20, 0), (-12, -0.5)]), -10.0),
    (gain_points([(-20, 0), (-12, -2.0), (-16, -0.5)]), -16 + 4 / 3),
    (gain_points([(-20, 0), (-16, -1.0), (-12, -3.0)]), -16.0),
    (gain_points([(-20, 0), (-12, 0.3), (-8, -0.2)]), -8.0),
])
def test_compression_point(points, expected):
    point, bounded = measure.compression_point(points)
    assert point == pytest.approx(expected, abs=1e-9)
    assert bounded == (expected == -8.0)


@pytest.mark.parametrize("points", [
    [(-20, 0.6)],
    [(-20, 0.6), (-20, 0.5)],
    [(-20, 0.6), (-12, 0.0)],
    [(-20, -0.6), (-12, 0.5)],
])
def test_compression_point_refuses_bad_points(points):
    with pytest.raises(MeasurementError):
        measure.compression_point(points)


def test_rejection_db():
    assert measure.rejection_db(30e-3, 0.3e-3) == pytest.approx(40.0, abs=1e-9)
    assert measure.rejection_db(0.3e-3, 30e-3) == pytest.approx(-40.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        measure.rejection_db(30e-3, 0.0)


@pytest.mark.parametrize("ripple_000, ripple_090, expected", [
    (0.3e-3, 0.0,    0.3e-3),
    (0.0,    0.3e-3, 0.3e-3),
    (0.3e-3, 0.4e-3, 0.5e-3),
    (0.4e-3, -0.3e-3, 0.5e-3),
])
def test_supply_figure(ripple_000, ripple_090, expected):
    quiet = -0.7e-3
    figure = measure.supply_figure(quiet + ripple_000, quiet + ripple_090, quiet)
    assert figure == pytest.approx(expected, rel=1e-9)


# ------------------------------------------------------------------
# Frame power
# ------------------------------------------------------------------

def test_frame_power():
    assert measure.frame_power(frame_record()) == pytest.approx(1.7e-3, rel=1e-4)


def test_frame_power_from_rising_edges():
    record = frame_record()
    keep = record["time"] < 110 * PERIOD
    record = {name: values[keep] for name, values in record.items()}
    assert measure.frame_power(record) == pytest.approx(1.7e-3, rel=1e-4)


def test_frame_power_needs_a_whole_frame():
    record = frame_record()
    keep = record["time"] < 60 * PERIOD
    record = {name: values[keep] for name, values in record.items()}
    with pytest.raises(MeasurementError):
        measure.frame_power(record)


# ------------------------------------------------------------------
# Record reading
# ------------------------------------------------------------------

def test_read_record_round_trip(tmp_path):
    path = tmp_path / "zero.dat"
    write_record(path, signal_record())
    record = measure.read_record(str(path), measure.SIGNAL_COLUMNS)
    assert measure.held_value(record, "vif") == pytest.approx(12.5e-3, abs=1e-7)


def garble(path, mutate):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(mutate(lines)))


def replace_field(lines, line, token):
    fields = lines[line].split()
    fields[2] = token
    lines[line] = " " + "  ".join(fields) + "\n"
    return lines


@pytest.mark.parametrize("mutate", [
    lambda lines: [lines[0].replace("vload", "vout")] + lines[1:],
    lambda lines: replace_field(lines, 200, "abc"),
    lambda lines: replace_field(lines, 200, "nan"),
    lambda lines: lines[:-1] + [lines[-1][:30] + "\n"],
    lambda lines: lines[:5],
    lambda lines: [],
], ids=["missing_column", "text_token", "nan", "cut_line", "too_short", "empty"])
def test_garbled_file_fails(tmp_path, mutate):
    path = tmp_path / "zero.dat"
    write_record(path, signal_record())
    garble(path, mutate)
    with pytest.raises(MeasurementError, match="zero.dat"):
        measure.read_record(str(path), measure.SIGNAL_COLUMNS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="zero.dat"):
        measure.read_record(str(tmp_path / "zero.dat"), measure.SIGNAL_COLUMNS)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

TONE_ON   = [(20e-3, -50e-3), (-30e-3, 40e-3), (10e-3, 0.0), (5e-3, 10e-3)]
TONE_OFF  = [(0.3e-3, 0.0), (-0.2e-3, 0.0), (0.1e-3, 0.0), (0.05e-3, 0.0)]


def write_case(folder, name, output):
    write_record(folder / name, signal_record(holds=(output,)))


@pytest.fixture
def tone_folder(tmp_path):
    for phase, on, off in zip(measure.PHASES, TONE_ON, TONE_OFF):
        write_case(tmp_path, f"on_{phase}.dat", on)
        write_case(tmp_path, f"off_{phase}.dat", off)
    return tmp_path


def test_tone_bench(tone_folder):
    result = run_measure("tone", tone_folder)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["on_mv", "off_mv", "rejection_db", "on_load_mv", "start_mv"]
    assert values["on_mv"] == pytest.approx(30.0, rel=1e-4)
    assert values["off_mv"] == pytest.approx(0.3, rel=1e-3)
    assert values["rejection_db"] == pytest.approx(40.0, abs=0.01)
    assert values["on_load_mv"] == pytest.approx(50.0, rel=1e-4)
    assert values["start_mv"] == pytest.approx(3.0, abs=1e-6)


def test_band_bench_from_signoff_dir(tone_folder):
    result = run_measure("band", None, {"SIGNOFF_DIR": str(tone_folder)})
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["on_mv", "on_load_mv", "start_mv"]
    assert values["on_mv"] == pytest.approx(30.0, rel=1e-4)
    assert values["on_load_mv"] == pytest.approx(50.0, rel=1e-4)


def test_band_pre_layout_reads_its_one_phase(tone_folder):
    result = run_measure("band_pre_layout", tone_folder)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["on_mv", "on_load_mv", "start_mv"]
    assert values["on_mv"] == pytest.approx(10.0, rel=1e-4)
    assert values["on_load_mv"] == pytest.approx(0.0, abs=1e-6)


def test_band_pre_layout_without_its_phase_fails(tone_folder):
    (tone_folder / "on_090.dat").unlink()
    result = run_measure("band_pre_layout", tone_folder)
    assert result.returncode != 0
    assert "on_090.dat" in result.stderr


def test_zero_bench(tmp_path):
    quiet = -0.7e-3
    for name, step in (("quiet.dat", 0.0), ("ripple_000.dat", 0.3e-3), ("ripple_090.dat", 0.4e-3)):
        write_record(tmp_path / name, signal_record(holds=((quiet + step, 0.0),)))
    result = run_measure("zero", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["offset_mv", "psr_mv", "start_mv"]
    assert values["offset_mv"] == pytest.approx(-0.7, abs=1e-4)
    assert values["psr_mv"] == pytest.approx(0.5, abs=1e-4)
    assert values["start_mv"] == pytest.approx(3.0, abs=1e-6)


def test_frame_bench(tmp_path):
    write_record(tmp_path / "frame.dat", frame_record())
    result = run_measure("frame", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"power_mw": pytest.approx(1.7, rel=1e-4),
                                      "held_mv": pytest.approx(5.0, rel=1e-6),
                                      "start_mv": pytest.approx(1.0, rel=1e-6)}


MODES = {0: -40e-3, 1: -40.4e-3, 2: -38.8e-3, 3: -40.8e-3}


def test_modes_bench(tmp_path):
    for sel, output in MODES.items():
        write_case(tmp_path, measure.mode_name(sel), (output, 0.0))
    result = run_measure("modes", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["sel0_mv", "sel1_mv", "sel2_mv", "sel3_mv", "error_pct", "smallest_mv", "start_mv"]
    assert [values[f"sel{sel}_mv"] for sel in MODES] == pytest.approx([-40.0, -40.4, -38.8, -40.8], abs=1e-4)
    assert values["error_pct"] == pytest.approx(-3.0, abs=1e-3)
    assert values["smallest_mv"] == pytest.approx(38.8, abs=1e-4)
    assert values["start_mv"] == pytest.approx(3.0, abs=1e-6)


def test_modes_bench_over_fewer_sels(tmp_path):
    for sel in (0, 3):
        write_case(tmp_path, measure.mode_name(sel), (MODES[sel], 0.0))
    result = run_measure("modes", tmp_path, {"BHANU_SELS": "0,3"})
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["sel0_mv", "sel3_mv", "error_pct", "smallest_mv", "start_mv"]
    assert values["error_pct"] == pytest.approx(2.0, abs=1e-3)
    assert values["smallest_mv"] == pytest.approx(40.0, abs=1e-4)


def test_modes_bench_without_a_sel_exits_non_zero(tmp_path):
    for sel in (0, 1, 3):
        write_case(tmp_path, measure.mode_name(sel), (MODES[sel], 0.0))
    result = run_measure("modes", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sel2.dat" in result.stderr


def test_modes_bench_with_garbled_sels_exits_non_zero(tmp_path):
    for sel, output in MODES.items():
        write_case(tmp_path, measure.mode_name(sel), (output, 0.0))
    result = run_measure("modes", tmp_path, {"BHANU_SELS": "0,1,,3"})
    assert result.returncode != 0
    assert result.stdout == ""


CROSSING_NAMES = ("on_50mhz.dat", "on_2500mhz.dat", "quiet.dat", "ripple_000.dat", "ripple_090.dat")
CROSSING_HOLDS = {"on_50mhz.dat": -46e-3, "on_2500mhz.dat": 30e-3, "quiet.dat": -0.4e-3,
                  "ripple_000.dat": -0.1e-3, "ripple_090.dat": 0.0}


def write_crossing(folder, names=CROSSING_NAMES, dips=None):
    for name in names:
        record = margin_record((dips or {}).get(name, {}), holds=((CROSSING_HOLDS[name], 0.0),))
        write_record(folder / name, record)


def test_crossing_bench(tmp_path):
    write_crossing(tmp_path)
    result = run_measure("crossing", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"on_50mhz_mv": pytest.approx(46.0, abs=1e-4),
                                      "on_2500mhz_mv": pytest.approx(30.0, abs=1e-4),
                                      "offset_mv": pytest.approx(-0.4, abs=1e-4),
                                      "psr_mv": pytest.approx(0.5, abs=1e-4),
                                      "pair_opening_margin": pytest.approx(0.034, abs=1e-6),
                                      "pair_end_margin": pytest.approx(0.094, abs=1e-6),
                                      "start_mv": pytest.approx(3.0, abs=1e-6)}


@pytest.mark.parametrize("thin, other", [("ripple_090.dat", "on_50mhz.dat"), ("on_50mhz.dat", "ripple_090.dat")])
def test_crossing_bench_takes_the_thinnest_case(tmp_path, thin, other):
    dips = {thin: {"margin_m2": OPENING_DIPS["margin_m2"] + [(WINDOW + 1.2 * PERIOD, 0.021)]},
            other: {"margin_m1": END_DIPS["margin_m1"] + [(WINDOW + 30.5 * PERIOD, 0.062)]}}
    write_crossing(tmp_path, dips=dips)
    result = run_measure("crossing", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["pair_opening_margin"] == pytest.approx(0.021, abs=1e-6)
    assert values["pair_end_margin"] == pytest.approx(0.062, abs=1e-6)


@pytest.mark.parametrize("missing", ["quiet.dat", "ripple_000.dat", "ripple_090.dat"])
def test_crossing_bench_without_a_zero_case_exits_non_zero(tmp_path, missing):
    write_crossing(tmp_path, names=[name for name in CROSSING_NAMES if name != missing])
    result = run_measure("crossing", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert missing in result.stderr


def test_crossing_bench_without_pair_margins_exits_non_zero(tmp_path):
    write_crossing(tmp_path)
    write_case(tmp_path, "on_2500mhz.dat", (CROSSING_HOLDS["on_2500mhz.dat"], 0.0))
    result = run_measure("crossing", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "on_2500mhz.dat" in result.stderr and "margin_m1" in result.stderr


def write_p1db(folder, deficits, sign=1):
    gain = 0.6
    for power, deficit in deficits:
        output = sign * gain * 10 ** (deficit / 20) * measure.open_circuit_amplitude(power)
        write_record(folder / measure.p1db_name(power), signal_record(holds=((output, 0.0),)))


@pytest.mark.parametrize("deficits, expected", [
    ([(-20, 0), (-12, -0.5), (-8, -1.5)], -10.0),
    ([(-20, 0), (-12, -2.0), (-16, -0.5)], -16 + 4 / 3),
    ([(-20, 0), (-12, -0.2), (-8, -0.6), (-4, -3.0)], -8 + 4 / 6),
    ([(-20, 0), (-12, -0.1), (-8, -0.2), (-4, -0.5), (0, -2.5)], -4 + 4 / 4),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_p1db_bench(tmp_path, deficits, expected, sign):
    write_p1db(tmp_path, deficits[:2], sign)
    for count, (power, _) in enumerate(deficits[2:], start=2):
        assert measure.p1db_next(str(tmp_path)) == power
        write_p1db(tmp_path, deficits[count:count + 1], sign)
    assert measure.p1db_next(str(tmp_path)) is None
    result = run_measure("p1db", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["input_dbm"] == pytest.approx(expected, abs=2e-3)
    assert values["lower_bound"] == 0


def test_p1db_search_stops_at_its_last_power_as_a_bound(tmp_path):
    write_p1db(tmp_path, [(-20, 0), (-12, -0.1), (-8, -0.2), (-4, -0.3), (0, -0.5)])
    assert measure.p1db_next(str(tmp_path)) is None
    values = figures(run_measure("p1db", tmp_path).stdout)
    assert values["input_dbm"] == pytest.approx(0.0)
    assert values["lower_bound"] == 1


def test_p1db_search_waits_for_a_missing_step(tmp_path):
    write_p1db(tmp_path, [(-20, 0), (-12, -0.1), (-8, -0.2), (0, -3.0)])
    assert measure.p1db_next(str(tmp_path)) == -4
    result = run_measure("p1db", tmp_path)
    assert result.returncode != 0
    assert "p1db_m4.dat" in result.stderr


def test_p1db_bench_without_third_point_exits_non_zero(tmp_path):
    write_p1db(tmp_path, [(-20, 0), (-12, -0.5)])
    result = run_measure("p1db", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "p1db_m8.dat" in result.stderr


def test_missing_file_exits_non_zero(tone_folder):
    os.remove(tone_folder / "on_090.dat")
    result = run_measure("tone", tone_folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "on_090.dat" in result.stderr


def test_record_without_rstn_edge_exits_non_zero(tone_folder):
    record = signal_record()
    record["rstn"] = np.full_like(record["time"], VDD)
    write_record(tone_folder / "off_045.dat", record)
    result = run_measure("tone", tone_folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "off_045.dat" in result.stderr


def test_frame_without_supply_exits_non_zero(tmp_path):
    record = frame_record()
    del record["vsupply"]
    write_record(tmp_path / "frame.dat", record)
    result = run_measure("frame", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "frame.dat" in result.stderr and "vsupply" in result.stderr


def test_unknown_bench_exits_non_zero(tmp_path):
    result = run_measure("noise", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# ------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------

def test_frequencies_default_to_the_whole_list(monkeypatch):
    monkeypatch.delenv("BHANU_RIPPLES", raising=False)
    monkeypatch.delenv("BHANU_LOS", raising=False)
    assert measure.ripple_frequencies() == (1e6, 1e7, 5e7, 2e8, 1e9, 2e9, 2.39e9, 2.4e9)
    assert measure.sweep_los() == (5e7, 2.5e8, 5e8, 1e9, 1.5e9, 2e9, 2.5e9)


@pytest.mark.parametrize("text, chosen", [("2.4e9,5e7", (5e7, 2.4e9)), ("2400e6", (2.4e9,)),
                                          ("2.39e9, 2.4e9", (2.39e9, 2.4e9))])
def test_ripple_frequencies_narrowed(text, chosen):
    assert measure.ripple_frequencies(text) == chosen


def test_sweep_los_follow_bhanu_los(monkeypatch):
    monkeypatch.setenv("BHANU_LOS", "2.5e9,5e7")
    assert measure.sweep_los() == (5e7, 2.5e9)


@pytest.mark.parametrize("text", ["", "5e7,x", "5e7,5e7", "3e9", "2.4e9;5e7", "nan", "5e7,"])
def test_frequencies_refuse_garbled_lists(text):
    with pytest.raises(MeasurementError):
        measure.ripple_frequencies(text)


def test_frequency_labels_are_figure_names():
    labels = [measure.frequency_label(frequency)
              for frequency in measure.RIPPLE_FREQUENCIES + measure.SWEEP_LOS]
    assert all(re.fullmatch(r"\w+", label) for label in labels)
    assert measure.frequency_label(2.39e9) == "2390mhz"
    assert measure.frequency_label(1e6) == "1mhz"
    assert measure.ripple_name(2.4e9, "090") == "ripple_2400mhz_090.dat"
    assert measure.lo_prefix(2.5e8) == "on_250mhz"


QUIET = -0.7e-3
# held steps at ripple phases 0 and 90 degrees, and the figure they give
RIPPLE_STEPS = {5e7: (0.6e-3, 0.8e-3, 1.0), 2.4e9: (-1.2e-3, 0.5e-3, 1.3)}


def write_ripple(folder, steps=RIPPLE_STEPS, skip=()):
    if "quiet.dat" not in skip:
        write_case(folder, "quiet.dat", (QUIET, 0.0))
    for frequency, (step_000, step_090, _) in steps.items():
        for phase, step in (("000", step_000), ("090", step_090)):
            name = measure.ripple_name(frequency, phase)
            if name not in skip:
                write_case(folder, name, (QUIET + step, 0.0))


def test_ripple_bench(tmp_path):
    write_ripple(tmp_path)
    result = run_measure("ripple", tmp_path, {"BHANU_RIPPLES": "5e7,2.4e9"})
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["offset_mv", "psr_mv_50mhz", "psr_mv_2400mhz"]
    assert values["offset_mv"] == pytest.approx(-0.7, abs=1e-4)
    assert values["psr_mv_50mhz"] == pytest.approx(1.0, abs=1e-4)
    assert values["psr_mv_2400mhz"] == pytest.approx(1.3, abs=1e-4)


def test_ripple_bench_keeps_each_frequency_to_its_own_cases(tmp_path):
    swapped = {5e7: RIPPLE_STEPS[2.4e9], 2.4e9: RIPPLE_STEPS[5e7]}
    write_ripple(tmp_path, swapped)
    result = run_measure("ripple", tmp_path, {"BHANU_RIPPLES": "5e7,2.4e9"})
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["psr_mv_50mhz"] == pytest.approx(1.3, abs=1e-4)
    assert values["psr_mv_2400mhz"] == pytest.approx(1.0, abs=1e-4)


def test_ripple_bench_over_every_frequency(tmp_path, monkeypatch):
    monkeypatch.delenv("BHANU_RIPPLES", raising=False)
    steps = {frequency: (1e-4 * index, 0.0, 0.1 * index)
             for index, frequency in enumerate(measure.RIPPLE_FREQUENCIES, start=1)}
    write_ripple(tmp_path, steps)
    values = dict(measure.ripple_bench(str(tmp_path)))
    for frequency, (_, _, expected) in steps.items():
        assert values[f"psr_mv_{measure.frequency_label(frequency)}"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("missing", ["quiet.dat", "ripple_2400mhz_090.dat"])
def test_ripple_bench_without_a_case_exits_non_zero(tmp_path, missing):
    write_ripple(tmp_path, skip=(missing,))
    result = run_measure("ripple", tmp_path, {"BHANU_RIPPLES": "5e7,2.4e9"})
    assert result.returncode != 0
    assert result.stdout == ""
    assert missing in result.stderr


def test_ripple_bench_with_garbled_frequencies_exits_non_zero(tmp_path):
    write_ripple(tmp_path)
    result = run_measure("ripple", tmp_path, {"BHANU_RIPPLES": "5e7,,2.4e9"})
    assert result.returncode != 0
    assert result.stdout == ""


# held outputs at RF phases 0, 45, 90 and 135 degrees, largest first at one LO and last at the other
LO_OUTPUTS = {5e7: (-46e-3, 20e-3, -10e-3, 5e-3), 2.5e9: (5e-3, -10e-3, 20e-3, -31e-3)}


def write_lo(folder, outputs=LO_OUTPUTS, skip=()):
    for lo, held_outputs in outputs.items():
        for phase, output in zip(measure.PHASES, held_outputs):
            name = f"{measure.lo_prefix(lo)}_{phase}.dat"
            if name not in skip:
                write_case(folder, name, (output, 0.0))


@pytest.mark.parametrize("reverse", [False, True])
def test_lo_bench_takes_the_largest_phase(tmp_path, reverse):
    outputs = {lo: tuple(reversed(held_outputs)) if reverse else held_outputs
               for lo, held_outputs in LO_OUTPUTS.items()}
    write_lo(tmp_path, outputs)
    result = run_measure("lo", tmp_path, {"BHANU_LOS": "5e7,2.5e9"})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"on_mv_50mhz": pytest.approx(46.0, abs=1e-4),
                                      "on_mv_2500mhz": pytest.approx(31.0, abs=1e-4)}


def test_lo_bench_without_a_phase_exits_non_zero(tmp_path):
    write_lo(tmp_path, skip=("on_2500mhz_090.dat",))
    result = run_measure("lo", tmp_path, {"BHANU_LOS": "5e7,2.5e9"})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "on_2500mhz_090.dat" in result.stderr


def test_lo_bench_with_an_unknown_lo_exits_non_zero(tmp_path):
    write_lo(tmp_path)
    result = run_measure("lo", tmp_path, {"BHANU_LOS": "5e7,2.4e9"})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "BHANU_LOS" in result.stderr


# ------------------------------------------------------------------
# Sweep records
# ------------------------------------------------------------------

def test_read_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("offset_mv = -0.7\n\npsr_mv_50mhz = 0.0123\npsr_mv_2400mhz = 1.5e+00\n")
    assert sweep_record.read_figures(log) == {"offset_mv": -0.7, "psr_mv_50mhz": 0.0123, "psr_mv_2400mhz": 1.5}


@pytest.mark.parametrize("text", [
    "offset_mv = -0.7\ncases: case quiet failed\n",
    "psr_mv_50mhz = 0.01 mV\n",
    "psr_mv_50mhz = abc\n",
    "psr_mv_50mhz = nan\n",
    "psr_mv_50mhz = 0.1\npsr_mv_50mhz = 0.2\n",
    "",
], ids=["foreign_line", "unit_after_number", "text_value", "nan", "repeated", "empty"])
def test_read_figures_refuses_garbled_logs(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(RecordError, match="command.log"):
        sweep_record.read_figures(log)


def test_read_figures_without_log_fails(tmp_path):
    with pytest.raises(RecordError):
        sweep_record.read_figures(tmp_path / "command.log")


def test_sweep_rows_follow_the_frequencies():
    figures = {"offset_mv": -0.7, "psr_mv_2400mhz": 1.3, "psr_mv_50mhz": 0.5}
    assert sweep_record.sweep_rows("ripple", figures, (5e7, 2.4e9)) == [(5e7, 0.5), (2.4e9, 1.3)]
    with pytest.raises(RecordError, match="psr_mv_2390mhz"):
        sweep_record.sweep_rows("ripple", figures, (5e7, 2.39e9, 2.4e9))


def test_record_text():
    text = sweep_record.record_text("lo", [(5e7, 46.1234567), (2.5e9, 31.0)], "make lo-sweep", "every cell schematic")
    assert text.splitlines() == ["# Generated by make lo-sweep at the typical corner, every cell schematic.",
                                 "lo_hz,on_mv", "50000000,46.1235", "2500000000,31"]


CELLS = """* The cells of bench lo
* quad, extracted by Magic
.subckt quad VSS xp xn lo_p lo_n out_p out_n
.ends
* reset, extracted by Magic
.subckt reset VDD out_p out_n rst_g
.ends
* buffer
.subckt buffer VDD VSS vbn out_p out_n if_p if_n
.ends
"""


def test_view(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    assert sweep_record.view(path) == "quad, reset extracted with capacitance only, the rest schematic"
    path.write_text(CELLS.replace(", extracted by Magic", ""))
    assert sweep_record.view(path) == "every cell schematic"
    path.write_text(".subckt quad VSS\n.ends\n")
    with pytest.raises(RecordError):
        sweep_record.view(path)
    with pytest.raises(RecordError):
        sweep_record.view(tmp_path / "none.spice")


def test_cpu_seconds(tmp_path):
    path = tmp_path / "cpu.txt"
    path.write_text("quiet 34.50\nripple_1mhz_000 40.25\n")
    assert sweep_record.cpu_seconds(path) == (2, pytest.approx(74.75, abs=1e-9))
    path.write_text("quiet 34.50\nripple_1mhz_000\n")
    with pytest.raises(RecordError):
        sweep_record.cpu_seconds(path)
    path.write_text("")
    with pytest.raises(RecordError):
        sweep_record.cpu_seconds(path)


# Stands in for signoff: writes the run folder of the bench it is given,
# with the figures and exit code that the test sets.
FAKE_SIGNOFF = """#!{python}
import os, sys
from pathlib import Path
arguments = sys.argv[1:]
bench, out = arguments[2], Path(arguments[arguments.index("--out") + 1])
folder = out / "spec" / bench / "typical"
folder.mkdir(parents=True)
(folder / "command.log").write_text(os.environ["FAKE_LOG"])
(folder / "cpu.txt").write_text("quiet 30.0\\nripple_50mhz_000 12.5\\n")
(folder / "cells.spice").write_text("* gm, extracted by Magic\\n* buffer\\n")
(out / "arguments.txt").write_text(" ".join(arguments) + " jobs=" + os.environ["BHANU_CASE_JOBS"])
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
"""


def run_record(tmp_path, monkeypatch, log, exit_code=0, narrowed="5e7,2.4e9"):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(FAKE_SIGNOFF.format(python=sys.executable))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_LOG", log)
    monkeypatch.setenv("FAKE_EXIT", str(exit_code))
    monkeypatch.setenv("BHANU_RIPPLES", narrowed)
    monkeypatch.delenv("BHANU_CASE_JOBS", raising=False)
    record = tmp_path / "ripple_sweep.csv"
    code = sweep_record.main(["ripple", str(record), "--out", str(tmp_path / "out")])
    return code, record


def test_sweep_record_writes_the_record(tmp_path, monkeypatch):
    code, record = run_record(tmp_path, monkeypatch, "offset_mv = -0.7\npsr_mv_50mhz = 0.5\npsr_mv_2400mhz = 1.3\n")
    assert code == 0
    lines = record.read_text().splitlines()
    assert lines[0].startswith("# Generated by BHANU_RIPPLES=5e7,2.4e9 python3 -m benches.sweep_record ripple ")
    assert "signoff sim benches/sweeps.toml ripple --corner typical --samples 0 -j 1" in lines[0]
    assert lines[0].endswith(" at the typical corner, gm extracted with capacitance only, the rest schematic.")
    assert lines[1:] == ["ripple_hz,psr_mv", "50000000,0.5", "2400000000,1.3"]
    arguments = (tmp_path / "out" / "arguments.txt").read_text()
    assert arguments.startswith("sim benches/sweeps.toml ripple --corner typical --samples 0 -j 1 --out ")
    assert arguments.endswith(" jobs=2")


def test_sweep_record_fails_with_the_run(tmp_path, monkeypatch):
    code, record = run_record(tmp_path, monkeypatch, "offset_mv = -0.7\npsr_mv_50mhz = 0.5\npsr_mv_2400mhz = 1.3\n",
                              exit_code=1)
    assert code != 0
    assert not record.exists()


@pytest.mark.parametrize("log", ["offset_mv = -0.7\npsr_mv_50mhz = 0.5\n",
                                 "offset_mv = -0.7\npsr_mv_50mhz = 0.5\npsr_mv_2400mhz = inf\n"])
def test_sweep_record_fails_on_a_missing_figure(tmp_path, monkeypatch, log):
    code, record = run_record(tmp_path, monkeypatch, log)
    assert code != 0
    assert not record.exists()


def test_sweep_record_refuses_garbled_frequencies_before_the_run(tmp_path, monkeypatch):
    code, record = run_record(tmp_path, monkeypatch, "psr_mv_50mhz = 0.5\n", narrowed="5e7,fifty")
    assert code != 0
    assert not record.exists()
    assert not (tmp_path / "out").exists()
