# ------------------------------------------------------------------
# test_model.py    Known answers of the model and its block runs
# ------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from model import blocks, mixer, runs, tone

CLOCK    = 128e6
PERIOD   = 1 / CLOCK
WINDOW   = 32 * PERIOD
CAP      = 50e-12
GM       = 1e-3
CURRENT  = 10e-6
AMPLITUDE = 0.0632


# ------------------------------------------------------------------
# Corners with known answers
# ------------------------------------------------------------------

def flat_corner(leak=0.0, follower=1.0, offset=0.0, quadrature=0.0, table=None):
    """One tail code over the whole window, converting CURRENT at AMPLITUDE."""
    table = table or [7] * 32
    gm = {code: GM for code in range(32)}
    conversion = {7: mixer.Conversion(CURRENT, quadrature, AMPLITUDE)}
    return mixer.Corner(table, gm, conversion, CAP, leak, follower, offset, CLOCK)


def test_flat_window_integrates_the_current():
    corner = flat_corner(follower=0.9)
    expected = 0.9 * CURRENT * WINDOW / CAP
    assert mixer.held_output(corner, AMPLITUDE, 0) == pytest.approx(expected, rel=1e-9)


def test_output_scales_with_amplitude_and_offset_adds():
    corner = flat_corner(offset=1e-3)
    low = mixer.held_output(corner, AMPLITUDE / 2, 0) - 1e-3
    high = mixer.held_output(corner, AMPLITUDE, 0) - 1e-3
    assert high == pytest.approx(2 * low, rel=1e-9)


def test_phase_turns_the_output():
    corner = flat_corner(quadrature=CURRENT)
    at_zero = mixer.held_output(corner, AMPLITUDE, 0)
    at_ninety = mixer.held_output(corner, AMPLITUDE, 90)
    assert at_zero == pytest.approx(CURRENT * WINDOW / CAP, rel=1e-9)
    assert at_ninety == pytest.approx(CURRENT * WINDOW / CAP, rel=1e-9)
    assert mixer.held_output(corner, AMPLITUDE, 180) == pytest.approx(-at_zero, rel=1e-9)
    assert mixer.held_output(corner, AMPLITUDE, 45) == pytest.approx(math.sqrt(2) * at_zero, rel=1e-9)


def test_leak_follows_the_leaky_integrator():
    leak = 30e-6
    decay = CAP / leak
    expected = CURRENT * decay * (1 - math.exp(-WINDOW / decay)) / CAP
    assert mixer.held_output(flat_corner(leak=leak), AMPLITUDE, 0) == pytest.approx(expected, rel=1e-9)
    assert expected < CURRENT * WINDOW / CAP


def test_offset_tone_follows_the_sinc():
    offset = 2e6
    corner = flat_corner()
    expected = CURRENT / CAP * abs(math.sin(math.pi * offset * WINDOW) / (math.pi * offset))
    largest = max(abs(mixer.held_output(corner, AMPLITUDE, phase, offset)) for phase in range(0, 180, 1))
    assert largest == pytest.approx(expected, rel=1e-3)


def test_a_tone_one_bin_off_is_nulled_by_a_flat_window():
    corner = flat_corner()
    assert abs(mixer.held_output(corner, AMPLITUDE, 0, 1 / WINDOW)) < 1e-9


def test_window_weights_follow_the_gm_table():
    corner = flat_corner(table=[7] * 16 + [3] * 16)
    corner.gm[3] = GM / 2
    expected = CURRENT * (0.5 * WINDOW + 0.25 * WINDOW) / CAP
    assert mixer.held_output(corner, AMPLITUDE, 0) == pytest.approx(expected, rel=1e-9)


def test_share_is_interpolated_in_gm():
    corner = flat_corner()
    corner.gm.update({3: GM / 2, 5: 0.75 * GM})
    corner.conversion[3] = mixer.Conversion(CURRENT / 4, 0.0, AMPLITUDE)
    low = CURRENT / 4 / AMPLITUDE / (GM / 2)
    high = CURRENT / AMPLITUDE / GM
    assert mixer.share(corner, 5).real == pytest.approx((low + high) / 2, rel=1e-9)


def test_largest_output_picks_the_largest_magnitude_in_either_order():
    corner = flat_corner(quadrature=-CURRENT / 2)
    forward = mixer.largest_output(corner, AMPLITUDE, (0.0, 90.0, 135.0))
    backward = mixer.largest_output(corner, AMPLITUDE, (135.0, 90.0, 0.0))
    expected = max(abs(mixer.held_output(corner, AMPLITUDE, phase)) for phase in (0, 90, 135))
    assert forward == backward == pytest.approx(expected)
    with pytest.raises(mixer.ModelError):
        mixer.largest_output(corner, AMPLITUDE, ())


def test_missing_gm_fails():
    corner = flat_corner(table=[7] * 31 + [40])
    with pytest.raises(mixer.ModelError):
        mixer.held_output(corner, AMPLITUDE, 0)


# ------------------------------------------------------------------
# Power and amplitude
# ------------------------------------------------------------------

def test_minus_twenty_dbm_is_63_mv_open_circuit():
    assert mixer.tone_amplitude(-20) == pytest.approx(0.06325, rel=1e-3)
    assert mixer.tone_dbm(mixer.tone_amplitude(-7.5)) == pytest.approx(-7.5)


# ------------------------------------------------------------------
# Large-signal law
# ------------------------------------------------------------------

def linear_transfer(common=1.0):
    voltage = np.linspace(-1, 1, 201)
    return mixer.Transfer(voltage, GM * voltage, common)


def test_quad_current_clips_at_zero_in_both_directions():
    assert mixer.quad_current(np.array([30e-6]), 1.0, 10e-6)[0] == pytest.approx(25e-6)
    assert mixer.quad_current(np.array([-30e-6]), 1.0, 10e-6)[0] == pytest.approx(-25e-6)
    assert mixer.quad_current(np.array([10e-6]), 1.0, 10e-6)[0] == pytest.approx(10e-6)


def test_switched_mean_of_a_linear_pair_is_two_over_pi():
    mean = mixer.switched_mean(linear_transfer(), 0.1, 0.8)
    assert mean == pytest.approx(2 / math.pi * 0.8 * GM * 0.1, rel=1e-3)


def test_switched_mean_beyond_the_sweep_fails():
    with pytest.raises(mixer.ModelError):
        mixer.switched_mean(linear_transfer(), 2.0, 1.0)


def knee_ratio(amplitude, common):
    """Switched mean over its small-signal value for a differential current
    amplitude sin(theta) whose one side runs dry past 2 common, after which
    the other side carries on alone at half the slope."""
    if amplitude <= 2 * common:
        return 1.0
    knee = math.asin(2 * common / amplitude)
    return (1 - math.cos(knee)) + common / amplitude * (math.pi / 2 - knee) + math.cos(knee) / 2


def test_compression_of_a_quad_that_runs_dry():
    corner = flat_corner()
    gate_ratio = 0.5
    common = 10e-6
    eta = mixer.fold_share(corner, 7, gate_ratio)

    low, high = 2 * common, 1.0
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if knee_ratio(middle, common) > 10 ** (-1 / 20) else (low, middle)
    expected = mixer.tone_dbm(low / eta / GM / gate_ratio)

    point, bounded = mixer.compression_input(corner, {7: linear_transfer(common)}, gate_ratio,
                                             low_dbm=-60, high_dbm=0)
    assert not bounded
    assert point == pytest.approx(expected, abs=0.1)


def test_a_linear_law_never_compresses():
    point, bounded = mixer.compression_input(flat_corner(), {7: linear_transfer()}, 0.5,
                                             low_dbm=-60, high_dbm=0)
    assert bounded and point == 0


# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------

def test_white_noise_passes_a_square_wave_whole():
    frequency = np.logspace(6, 12, 200)
    density = np.full_like(frequency, 5e-12)
    assert mixer.mixed_density(frequency, density, 1e9, harmonics=200) == pytest.approx(25e-24, rel=2e-3)


def test_noise_at_the_fundamental_alone():
    frequency = np.array([1e8, 1e9, 2e9, 3e9, 1e10])
    density = np.array([1e-30, 4e-12, 1e-30, 1e-30, 1e-30])
    expected = 8 / math.pi ** 2 * 16e-24
    assert mixer.mixed_density(frequency, density, 1e9) == pytest.approx(expected, rel=1e-6)


def test_window_noise_of_white_current():
    corner = flat_corner()
    frequency = np.logspace(6, 12, 200)
    density = np.full_like(frequency, 5e-12)
    expected = math.sqrt(25e-24 * WINDOW / 2) / CAP
    noise = mixer.window_noise(corner, {7: (frequency, density)}, 1e9)
    assert noise == pytest.approx(expected, rel=3e-2)


def test_averaged_white_noise():
    frequency = np.linspace(0, 1e12, 2_000_001)
    density = np.full_like(frequency, 5e-9)
    expected = 5e-9 / math.sqrt(2 * PERIOD)
    assert mixer.averaged_noise(frequency, density, PERIOD) == pytest.approx(expected, rel=1e-2)


def test_reset_noise_of_two_50_pf_loads():
    assert mixer.reset_noise(50e-12, 27) == pytest.approx(12.87e-6, rel=1e-3)


# ------------------------------------------------------------------
# Model error
# ------------------------------------------------------------------

def test_model_error_keeps_its_sign():
    assert tone.model_error(110, 100) == pytest.approx(10)
    assert tone.model_error(100, 110) == pytest.approx(-9.0909, rel=1e-4)
    with pytest.raises(mixer.ModelError):
        tone.model_error(10, 0)


def test_window_opens_two_cycles_after_the_first_edge():
    assert tone.window_start() == pytest.approx(0.1e-9 + 2 / 128e6)


# ------------------------------------------------------------------
# Block-run files
# ------------------------------------------------------------------

def test_figures_read_and_garbled_lines_fail():
    assert blocks.read_figures("gm_3 = 1.5e-3\nnoise\nx = 2E-1\n", "log") == {"gm_3": 1.5e-3, "x": 0.2}
    with pytest.raises(blocks.BlockError):
        blocks.read_figures("gm_3 = abc\n", "log")
    with pytest.raises(blocks.BlockError):
        blocks.read_figures("gm_3 = 1\ngm_3 = 2\n", "log")
    with pytest.raises(blocks.BlockError):
        blocks.read_figures("gm_3 = nan\n", "log")


def test_columns_read_and_garbled_files_fail(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" frequency onoise_spectrum\n 1e6 2e-11\n 2e6 3e-11\n")
    frequency, density = runs.read_columns(good, "onoise_spectrum")
    assert list(frequency) == [1e6, 2e6] and list(density) == [2e-11, 3e-11]

    with pytest.raises(blocks.BlockError):
        runs.read_columns(tmp_path / "missing.dat", "onoise_spectrum")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" frequency onoise_spectrum\n 1e6 2e-11\n 2e6 oops\n")
    with pytest.raises(blocks.BlockError):
        runs.read_columns(garbled, "onoise_spectrum")
    with pytest.raises(blocks.BlockError):
        runs.read_columns(good, "pair")


def test_table_reads_and_a_short_table_fails(tmp_path):
    table = blocks.read_table()
    assert len(table) == 32 and table[15] == max(table)
    short = tmp_path / "short.svh"
    short.write_text("\n".join(f"5'd{index}: coefficient = 5'd{index};" for index in range(31)))
    with pytest.raises(blocks.BlockError):
        blocks.read_table(short)
    with pytest.raises(blocks.BlockError):
        blocks.read_table(tmp_path / "missing.svh")


def test_code_lines_raise_the_first_units():
    lines = blocks.code_lines(2).splitlines()
    assert len(lines) == 31
    assert lines[0].split()[-1] == "{vdd}" and lines[1].split()[-1] == "{vdd}" and lines[2].split()[-1] == "0"
    with pytest.raises(blocks.BlockError):
        blocks.code_lines(32)


def test_silent_termination_fails_the_gate_noise_check():
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 25)
    runs.check_gate_noise(expected, 27, "run")
    with pytest.raises(blocks.BlockError):
        runs.check_gate_noise(expected / math.sqrt(2), 27, "run")


def test_a_failing_deck_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with pytest.raises(blocks.BlockError):
        blocks.run(tmp_path, "broken", "broken deck\nr1 a 0 nosuchmodel\n.op\n.end\n", ["x"])
    with pytest.raises(blocks.BlockError):
        blocks.run(tmp_path, "silent", "silent deck\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n", ["x"])


def test_outside_signoff_the_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(blocks.BlockError):
        blocks.environment()


# ------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------

def test_flat_window_nulls_one_bin_off_and_ideal_window_sits_22_db_down():
    from model import spectra
    corner = flat_corner()
    on, null = spectra.response(corner, [0.0, 1 / WINDOW])
    assert on == pytest.approx(0.0, abs=1e-9) and null < -100
    near, far = spectra.response(spectra.ideal_corner(corner), [10e6, -10e6])
    assert near == pytest.approx(far, abs=1e-6)
    assert -23.0 < near < -22.0


def test_spectra_record_fails_on_a_missing_run(tmp_path):
    from model import spectra
    with pytest.raises(blocks.BlockError):
        spectra.record(tmp_path / "runs", tmp_path, ["typical"])


# ------------------------------------------------------------------
# Dynamic range and noise, known answers
# ------------------------------------------------------------------

REFERENCE = mixer.tone_amplitude(-20.0)
SWING     = CURRENT * WINDOW / CAP          # 50 mV of held output


def reference_corner(quadrature=0.0, follower=1.0, current=CURRENT):
    """Flat window converting current at the dynamic range's -20 dBm reference."""
    corner = flat_corner(follower=follower)
    corner.conversion[7] = mixer.Conversion(current, quadrature, REFERENCE)
    return corner


# The reference gives follower times 50 mV, so 50 uV of noise at a
# follower of 1 is the output of a tone 60 dB down, at -80 dBm. A linear
# pair never compresses, so the span runs to the 5 dBm end of the search.
@pytest.mark.parametrize("follower, floor", [(1.0, -80.0), (0.5, -80.0 + 20 * math.log10(2))])
def test_dynamic_range_of_a_linear_pair(follower, floor):
    corner = reference_corner(follower=follower)
    span, compression, floor_dbm, bounded = mixer.dynamic_range(
        corner, {7: linear_transfer()}, 0.5, 50e-6, (0.0,))
    assert bounded and compression == 5.0
    assert floor_dbm == pytest.approx(floor, abs=1e-6)
    assert span == pytest.approx(5.0 - floor, abs=1e-6)


# With current I (1 + j) the outputs at 0, 45, 90 and 135 degrees are 1, 0,
# -1 and -sqrt(2) times 50 mV. The largest magnitude sets the gain, so the
# floor falls 3.01 dB in whichever order the phases come.
@pytest.mark.parametrize("phases, floor", [
    ((0.0, 45.0, 90.0, 135.0), -80.0 - 10 * math.log10(2)),
    ((135.0, 90.0, 45.0, 0.0), -80.0 - 10 * math.log10(2)),
    ((0.0, 45.0), -80.0),
    ((45.0, 0.0), -80.0),
])
def test_noise_floor_takes_the_largest_phase(phases, floor):
    corner = reference_corner(quadrature=-CURRENT)
    span, compression, floor_dbm, _ = mixer.dynamic_range(corner, {7: linear_transfer()}, 0.5, 50e-6, phases)
    assert floor_dbm == pytest.approx(floor, abs=1e-6)
    assert span == pytest.approx(compression - floor, abs=1e-6)


def test_dynamic_range_runs_down_from_the_compression_point():
    corner = reference_corner()
    gate_ratio = 0.5
    common = 10e-6
    compression, bounded = mixer.compression_input(corner, {7: linear_transfer(common)}, gate_ratio)
    span, point, floor_dbm, limited = mixer.dynamic_range(
        corner, {7: linear_transfer(common)}, gate_ratio, 50e-6, (0.0,))
    assert not bounded and not limited and point == compression
    assert floor_dbm == pytest.approx(-80.0, abs=1e-6)
    assert span == pytest.approx(compression + 80.0, abs=1e-6)
    assert span > 0


def test_dynamic_range_of_a_silent_model_fails():
    with pytest.raises(mixer.ModelError, match="output is zero"):
        mixer.dynamic_range(reference_corner(current=0.0), {7: linear_transfer()}, 0.5, 50e-6, (0.0,))


# Core noise of 4 pA/rtHz at the LO alone gives 8/pi^2 (4 pA)^2 at baseband,
# and half of that over the 250 ns window on 50 pF leaves 80/pi uV. The
# buffer's noise lies only at half the clock, where the read-out average
# keeps (2/pi)^2 of it, over a 1 MHz triangle: 10 nV/rtHz gives 20/pi uV.
# The reset leaves 2kT/C. The follower scales the window and reset terms.
def test_output_noise_known_answer():
    corner = flat_corner(follower=0.8)
    core = {7: (np.array([1e8, 1e9, 2e9, 3e9, 1e10]), np.array([1e-30, 4e-12, 1e-30, 1e-30, 1e-30]))}
    half = CLOCK / 2
    buffer = (np.array([0.0, half - 1e6, half, half + 1e6, 2 * half]), np.array([0.0, 0.0, 1e-8, 0.0, 0.0]))

    noise = mixer.output_noise(corner, core, buffer, 1e9, 27.0)
    window = 0.8 * 80e-6 / math.pi
    reset = 0.8 * math.sqrt(2 * 1.380649e-23 * 300.15 / CAP)
    follower = 20e-6 / math.pi
    assert noise["window"] == pytest.approx(window, rel=1e-9)
    assert noise["reset"] == pytest.approx(reset, rel=1e-9)
    assert noise["buffer"] == pytest.approx(follower, rel=1e-9)
    assert noise["total"] == pytest.approx(math.sqrt(window ** 2 + reset ** 2 + follower ** 2), rel=1e-9)


def test_reset_noise_follows_the_temperature():
    corner = flat_corner()
    core = {7: (np.array([1e8, 1e9, 1e10]), np.array([1e-30, 1e-30, 1e-30]))}
    buffer = (np.array([0.0, 1e9]), np.array([0.0, 0.0]))
    cold = mixer.output_noise(corner, core, buffer, 1e9, -40.0)
    hot = mixer.output_noise(corner, core, buffer, 1e9, 125.0)
    assert hot["reset"] / cold["reset"] == pytest.approx(math.sqrt(398.15 / 233.15), rel=1e-9)
    assert cold["total"] == pytest.approx(cold["reset"], rel=1e-9)


# Codes 4 and 5 take the densities of 3 and 7, the nearest in gm, and the
# leak (C/leak = 50 clock periods) weights a cycle k by exp(-(63 - 2k)/50),
# so the two halves of the window count unequally and their order shows.
@pytest.mark.parametrize("table, early, late", [([4] * 16 + [5] * 16, 0.25, 1.0),
                                                ([5] * 16 + [4] * 16, 1.0, 0.25)])
@pytest.mark.parametrize("order", [(3, 7), (7, 3)])
def test_window_noise_of_a_leaky_two_code_window(table, early, late, order):
    corner = flat_corner(leak=CAP * CLOCK / 50, table=table)
    corner.gm.update({3: GM / 2, 4: 0.6 * GM, 5: 0.8 * GM, 7: GM})
    frequency = np.array([1e8, 1e9, 2e9, 3e9, 1e10])
    spectra = {3: (frequency, np.array([1e-30, 2e-12, 1e-30, 1e-30, 1e-30])),
               7: (frequency, np.array([1e-30, 4e-12, 1e-30, 1e-30, 1e-30]))}
    densities = {code: spectra[code] for code in order}

    rate = 1 / 50
    late_sum = math.exp(-rate) * (1 - math.exp(-32 * rate)) / (1 - math.exp(-2 * rate))
    early_sum = math.exp(-32 * rate) * late_sum
    mixed = 8 / math.pi ** 2 * 16e-24
    variance = mixed / 2 * PERIOD * (early * early_sum + late * late_sum)
    noise = mixer.window_noise(corner, densities, 1e9)
    assert noise == pytest.approx(math.sqrt(variance) / CAP, rel=1e-9)
