# ------------------------------------------------------------------
# test_supply_path.py    Known answers of the model's supply path
# ------------------------------------------------------------------

import math

import pytest

from model import mixer
from model import supply_path as path_model
from model.mixer import ModelError

CLOCK     = 128e6
PERIOD    = 1 / CLOCK
WINDOW    = 32 * PERIOD
CAP       = 50e-12
FOLLOWER  = 0.9
LO        = 2.4e9
RIPPLE    = 0.03
CURRENT   = 2e-6
START     = 15e-9
READ      = (300e-9, 300e-9 + PERIOD)
EVERYWHERE = ([0.1, 3e9], [0j, 0j])


# ------------------------------------------------------------------
# Corners and paths with known answers
# ------------------------------------------------------------------

def flat_corner(leak=0.0, table=None):
    return mixer.Corner(table or [7] * 32, {}, {}, CAP, leak, FOLLOWER, 0.0, CLOCK)


def path(near=0j, baseband=0.0, direct=EVERYWHERE):
    return path_model.SupplyPath(LO, {3: near, 7: near}, {3: baseband, 7: baseband}, direct, READ)


def constant_direct(gain):
    return ([0.1, 3e9], [complex(gain), complex(gain)])


def response(corner, supply, frequency, phase):
    return path_model.ripple_response(corner, supply, frequency, RIPPLE, phase, START)


# ------------------------------------------------------------------
# Near the LO
# ------------------------------------------------------------------

def test_constant_conversion_gives_the_window_integral():
    expected = FOLLOWER * CURRENT * RIPPLE * WINDOW / CAP
    supply = path(near=CURRENT)
    assert response(flat_corner(), supply, LO, 0) == pytest.approx(expected, rel=1e-9)
    assert path_model.supply_figure(flat_corner(), supply, LO, RIPPLE, START) == pytest.approx(expected, rel=1e-9)


def test_quadrature_answers_the_ninety_degree_ripple():
    supply = path(near=complex(CURRENT, -CURRENT / 4))
    assert response(flat_corner(), supply, LO, 90) == pytest.approx(FOLLOWER * CURRENT / 4 * RIPPLE * WINDOW / CAP,
                                                                     rel=1e-9)
    assert response(flat_corner(), supply, LO, 180) == pytest.approx(-FOLLOWER * CURRENT * RIPPLE * WINDOW / CAP,
                                                                      rel=1e-9)


@pytest.mark.parametrize("offset", [2e6, -2e6])
def test_ripple_off_the_lo_follows_the_sinc(offset):
    expected = FOLLOWER * CURRENT * RIPPLE / CAP * abs(math.sin(math.pi * offset * WINDOW) / (math.pi * offset))
    figure = path_model.supply_figure(flat_corner(), path(near=CURRENT), LO + offset, RIPPLE, START)
    assert figure == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("offset", [1e6, -1e6])
def test_ripple_off_the_lo_turns_with_the_offset_sign(offset):
    """A ripple at f_LO + offset is a tone at f_LO whose phase grows as 2 pi offset t."""
    rate = 2j * math.pi * offset
    integral = (complex(math.e ** (rate * (START + WINDOW))) - complex(math.e ** (rate * START))) / rate
    supply = path(near=CURRENT)
    for phase in (0, 90):
        rotation = complex(math.cos(math.radians(phase)), math.sin(math.radians(phase)))
        expected = FOLLOWER * CURRENT * RIPPLE * (rotation * integral).real / CAP
        assert response(flat_corner(), supply, LO + offset, phase) == pytest.approx(expected, rel=1e-9)


def test_leak_follows_the_leaky_integrator():
    leak = 30e-6
    decay = CAP / leak
    expected = FOLLOWER * CURRENT * RIPPLE * decay * (1 - math.exp(-WINDOW / decay)) / CAP
    assert response(flat_corner(leak), path(near=CURRENT), LO, 0) == pytest.approx(expected, rel=1e-9)


def test_terms_follow_the_table_between_measured_codes():
    supply = path_model.SupplyPath(LO, {3: 0j, 7: complex(CURRENT)}, {3: 0.0, 7: 0.0}, EVERYWHERE, READ)
    corner = flat_corner(table=[5] * 32)
    assert response(corner, supply, LO, 0) == pytest.approx(FOLLOWER * CURRENT / 2 * RIPPLE * WINDOW / CAP, rel=1e-9)


# ------------------------------------------------------------------
# Baseband and direct paths
# ------------------------------------------------------------------

def test_baseband_step_integrates_a_slow_ripple_with_its_sign():
    """A 1 Hz ripple at 90 degrees is the step +RIPPLE over the window, at 0 degrees it is nothing."""
    conductance = 1e-6
    supply = path(baseband=conductance)
    expected = FOLLOWER * conductance * RIPPLE * WINDOW / CAP
    assert response(flat_corner(), supply, 1.0, 90) == pytest.approx(expected, rel=1e-6)
    assert abs(response(flat_corner(), supply, 1.0, 0)) < 1e-6 * expected


def test_direct_path_passes_a_slow_ripple_at_its_gain():
    gain = 4e-3
    supply = path(direct=constant_direct(gain))
    assert response(flat_corner(), supply, 1.0, 90) == pytest.approx(gain * RIPPLE, rel=1e-6)
    assert response(flat_corner(), supply, 1.0, 270) == pytest.approx(-gain * RIPPLE, rel=1e-6)
    assert abs(response(flat_corner(), supply, 1.0, 0)) < 1e-5 * gain * RIPPLE


def test_direct_path_is_averaged_over_the_read_cycle():
    supply = path(direct=constant_direct(4e-3))
    assert path_model.supply_figure(flat_corner(), supply, CLOCK, RIPPLE, START) < 1e-9
    half = path_model.supply_figure(flat_corner(), supply, CLOCK / 2, RIPPLE, START)
    assert half == pytest.approx(4e-3 * RIPPLE * 2 / math.pi, rel=1e-9)


def test_direct_gain_is_interpolated_in_log_frequency():
    supply = path(direct=([1e6, 1e8], [1e-3 + 0j, 3e-3 + 2e-3j]))
    assert path_model.direct_gain(supply, 1e7) == pytest.approx(2e-3 + 1e-3j, rel=1e-9)


# ------------------------------------------------------------------
# One complex sum
# ------------------------------------------------------------------

def test_figure_is_the_root_sum_of_the_two_phases():
    supply = path(near=complex(CURRENT, 0.6 * CURRENT), baseband=-3e-7, direct=constant_direct(1e-3 - 2e-3j))
    for frequency in (1e6, 2.398e9, LO):
        both = math.hypot(response(flat_corner(), supply, frequency, 0), response(flat_corner(), supply, frequency, 90))
        assert path_model.supply_figure(flat_corner(), supply, frequency, RIPPLE, START) == pytest.approx(both, rel=1e-9)


def test_paths_add_as_phasors():
    near = path(near=complex(CURRENT, 0.6 * CURRENT))
    baseband = path(baseband=-3e-7)
    direct = path(direct=constant_direct(1e-3 - 2e-3j))
    every = path(near=complex(CURRENT, 0.6 * CURRENT), baseband=-3e-7, direct=constant_direct(1e-3 - 2e-3j))
    for frequency in (3e6, 2.398e9):
        parts = sum(path_model.held_phasor(flat_corner(), supply, frequency, START) for supply in (near, baseband, direct))
        assert path_model.held_phasor(flat_corner(), every, frequency, START) == pytest.approx(parts, rel=1e-12)


# ------------------------------------------------------------------
# Missing runs
# ------------------------------------------------------------------

def test_missing_near_runs_fail():
    supply = path_model.SupplyPath(LO, {}, {7: 0.0}, EVERYWHERE, READ)
    with pytest.raises(ModelError):
        path_model.supply_figure(flat_corner(), supply, LO, RIPPLE, START)


def test_missing_baseband_runs_fail():
    supply = path_model.SupplyPath(LO, {7: 0j}, {}, EVERYWHERE, READ)
    with pytest.raises(ModelError):
        path_model.supply_figure(flat_corner(), supply, LO, RIPPLE, START)


def test_a_code_outside_the_runs_fails():
    with pytest.raises(ModelError, match="tail code 9"):
        path_model.supply_figure(flat_corner(table=[7] * 31 + [9]), path(near=CURRENT), LO, RIPPLE, START)


@pytest.mark.parametrize("direct", [([1e6, 1e9], [0j, 0j]), ([1e6], [0j]), ([1e6, 1e9], [0j])])
def test_a_ripple_outside_the_hold_run_fails(direct):
    with pytest.raises(ModelError):
        path_model.supply_figure(flat_corner(), path(direct=direct), 2.4e9, RIPPLE, START)


def test_an_empty_read_interval_fails():
    supply = path_model.SupplyPath(LO, {7: 0j}, {7: 0.0}, EVERYWHERE, (READ[0], READ[0]))
    with pytest.raises(ModelError):
        path_model.supply_figure(flat_corner(), supply, LO, RIPPLE, START)
