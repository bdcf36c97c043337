# ------------------------------------------------------------------
# supply_path.py    Held output for a ripple on VDD
# ------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from model import mixer
from model.mixer import ModelError


# ------------------------------------------------------------------
# Parameters from the supply block runs of one corner
# ------------------------------------------------------------------

@dataclass
class SupplyPath:
    """Supply path terms of one corner, each per volt of ripple.

    A ripple a sin(2 pi f t + phi) is the phasor a exp(j phi). near maps a
    tail code to the mean differential load current for a ripple at the LO
    frequency, in_phase - j quadrature as for an RF tone, and baseband to
    the current for a static step of VDD. direct holds the frequencies of
    the hold-state AC run and the differential IF voltage there, whose
    phasor is taken against a cosine. read is the interval that the held
    value averages.
    """
    lo:       float
    near:     dict
    baseband: dict
    direct:   tuple
    read:     tuple


# ------------------------------------------------------------------
# Terms
# ------------------------------------------------------------------

def code_term(terms, code):
    """A path term at tail code code, linear in the code between the measured codes."""
    if not terms:
        raise ModelError("no supply run")
    codes = sorted(terms)
    if not codes[0] <= code <= codes[-1]:
        raise ModelError(f"tail code {code} lies outside the supply runs' codes {codes[0]} to {codes[-1]}")
    values = [complex(terms[known]) for known in codes]
    return complex(np.interp(code, codes, [value.real for value in values]),
                   np.interp(code, codes, [value.imag for value in values]))


def window_charge(corner, terms, offset_hz, start):
    """Differential load charge per volt of ripple phasor from a current term at offset_hz:
    each cycle's term, integrated with the cycle weights of the held output."""
    period = 1 / corner.clock
    decay = corner.capacitance / corner.leak if corner.leak > 0 else math.inf
    end = start + mixer.WINDOW_CYCLES * period
    charge = 0j
    for cycle, code in enumerate(corner.table):
        first = start + cycle * period
        charge += code_term(terms, code) * mixer.cycle_weight(offset_hz, first, first + period, end, decay)
    return charge


def near_charge(corner, path, ripple_hz, start):
    """Charge of the ripple mixed down by the LO, at offset ripple_hz - f_LO."""
    return window_charge(corner, path.near, ripple_hz - path.lo, start)


def baseband_charge(corner, path, ripple_hz, start):
    """Charge of the ripple at its own frequency: a sine is -j times its phasor's rotation."""
    terms = {code: -1j * complex(value) for code, value in path.baseband.items()}
    return window_charge(corner, terms, ripple_hz, start)


def direct_gain(path, ripple_hz):
    """Differential IF voltage per volt of VDD in the hold, interpolated in log frequency."""
    frequencies, values = (np.asarray(column) for column in path.direct)
    if len(frequencies) < 2 or len(frequencies) != len(values):
        raise ModelError("the hold run holds fewer than two frequencies")
    if not frequencies[0] <= ripple_hz <= frequencies[-1]:
        raise ModelError(f"{ripple_hz:.6g} Hz lies outside the hold run's "
                         f"{frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz")
    at = math.log(ripple_hz)
    logs = np.log(frequencies)
    return complex(np.interp(at, logs, values.real), np.interp(at, logs, values.imag))


def read_average(ripple_hz, first, last):
    """Mean of exp(j 2 pi ripple_hz t) over the read interval first..last."""
    if not last > first:
        raise ModelError(f"read interval {first:.4g} to {last:.4g} s is empty")
    return mixer.cycle_weight(ripple_hz, first, last, last, math.inf) / (last - first)


def direct_output(path, ripple_hz):
    """IF voltage per volt of ripple phasor that the hold passes straight to the read."""
    return -1j * direct_gain(path, ripple_hz) * read_average(ripple_hz, *path.read)


# ------------------------------------------------------------------
# Held output
# ------------------------------------------------------------------

def held_phasor(corner, path, ripple_hz, start):
    """Held IF voltage per volt of ripple phasor, as one complex sum of the three paths."""
    charge = near_charge(corner, path, ripple_hz, start) + baseband_charge(corner, path, ripple_hz, start)
    return corner.follower * charge / corner.capacitance + direct_output(path, ripple_hz)


def ripple_response(corner, path, ripple_hz, amplitude, phase_deg, start):
    """Change of the held output for a ripple amplitude sin(2 pi ripple_hz t + phase)."""
    rotation = complex(math.cos(math.radians(phase_deg)), math.sin(math.radians(phase_deg)))
    return amplitude * (held_phasor(corner, path, ripple_hz, start) * rotation).real


def supply_figure(corner, path, ripple_hz, amplitude, start):
    """Root sum of the 0 and 90 degree responses, which is the phasor's magnitude."""
    return amplitude * abs(held_phasor(corner, path, ripple_hz, start))
