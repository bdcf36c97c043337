# ------------------------------------------------------------------
# mixer.py    Held output, compression and noise of the mixer
# ------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

BOLTZMANN     = 1.380649e-23
KELVIN        = 273.15
WINDOW_CYCLES = 32
SOURCE_OHMS   = 50.0
COMPRESSION   = 10 ** (-1 / 20)


class ModelError(Exception):
    pass


# ------------------------------------------------------------------
# Parameters from the block runs of one corner
# ------------------------------------------------------------------

@dataclass
class Conversion:
    """Mean differential quad current for an on-frequency tone at one tail code.

    in_phase and quadrature are the currents (A) for RF start phases of 0
    and 90 degrees at open-circuit amplitude amplitude (V), so that a tone
    at phase phi gives Re(current * exp(j phi)) with current = in_phase - j quadrature.
    """
    in_phase:   float
    quadrature: float
    amplitude:  float

    @property
    def current(self):
        return complex(self.in_phase, -self.quadrature)


@dataclass
class Corner:
    """What the model takes from one corner's block runs."""
    table:       list          # tail code of each window cycle
    gm:          dict          # pair gm (S) at each tail code
    conversion:  dict          # Conversion at a few tail codes, at the LO frequency
    capacitance: float         # load capacitance per side (F)
    leak:        float         # differential conductance across the loads while the LO switches (S)
    follower:    float         # follower gain
    offset:      float         # follower offset at the IF port (V)
    clock:       float         # window clock (Hz)


def tone_dbm(amplitude):
    """Available power of a 50 ohm source of open-circuit amplitude amplitude (V peak)."""
    return 10 * math.log10((amplitude / 2) ** 2 / (2 * SOURCE_OHMS) / 1e-3)


def tone_amplitude(dbm):
    """Open-circuit amplitude (V peak) of a 50 ohm source of available power dbm."""
    return 2 * math.sqrt(2 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


# ------------------------------------------------------------------
# Conversion at every tail code
# ------------------------------------------------------------------

def share(corner, code):
    """Quad current per unit pair gm at code, from the nearest measured codes.

    The share of the pair's current that reaches the quad moves with the
    tail current, so it is interpolated in gm between the measured codes.
    """
    measured = sorted(corner.conversion, key=lambda known: corner.gm[known])
    if not measured:
        raise ModelError("no conversion run")
    ratios = [corner.conversion[known].current / corner.conversion[known].amplitude / corner.gm[known]
              for known in measured]
    if len(measured) == 1:
        return ratios[0]
    gms = [corner.gm[known] for known in measured]
    real = np.interp(corner.gm[code], gms, [ratio.real for ratio in ratios])
    imag = np.interp(corner.gm[code], gms, [ratio.imag for ratio in ratios])
    return complex(real, imag)


def code_current(corner, code):
    """Complex quad current per volt of open-circuit RF amplitude at tail code code."""
    if code not in corner.gm:
        raise ModelError(f"no gm for tail code {code}")
    return corner.gm[code] * share(corner, code)


# ------------------------------------------------------------------
# Held output
# ------------------------------------------------------------------

def cycle_weight(offset_hz, first, last, end, decay):
    """Integral of exp(j 2 pi offset_hz t) exp(-(end - t)/decay) over first..last."""
    rate = complex(1 / decay, 2 * math.pi * offset_hz)
    rotation = complex(math.cos(2 * math.pi * offset_hz * end), math.sin(2 * math.pi * offset_hz * end))
    if abs(rate) * (last - first) < 1e-9:
        return rotation * (last - first)
    return rotation * (np.exp(rate * (last - end)) - np.exp(rate * (first - end))) / rate


def held_output(corner, amplitude, phase_deg, offset_hz=0.0, start=0.0):
    """Held differential IF voltage for a tone at the LO frequency plus offset_hz.

    The loads integrate the quad current of each window cycle, which is the
    conversion at that cycle's tail code times the RF and LO product, and
    lose it slowly through the switching quad (time constant C / leak).
    """
    period = 1 / corner.clock
    decay = corner.capacitance / corner.leak if corner.leak > 0 else math.inf
    end = start + WINDOW_CYCLES * period

    charge = 0j
    for cycle, code in enumerate(corner.table):
        first = start + cycle * period
        charge += code_current(corner, code) * amplitude * cycle_weight(offset_hz, first, first + period, end, decay)
    charge *= complex(math.cos(math.radians(phase_deg)), math.sin(math.radians(phase_deg)))
    return corner.follower * charge.real / corner.capacitance + corner.offset


def largest_output(corner, amplitude, phases, offset_hz=0.0, start=0.0):
    """Largest held output magnitude over the RF phases."""
    if not phases:
        raise ModelError("no RF phase")
    return max(abs(held_output(corner, amplitude, phase, offset_hz, start)) for phase in phases)


# ------------------------------------------------------------------
# Large-signal law
# ------------------------------------------------------------------

@dataclass
class Transfer:
    """Pair current difference against differential gate voltage, and the quad's common-mode current."""
    voltage: np.ndarray
    current: np.ndarray
    common:  float


def quad_current(pair_current, share_magnitude, common):
    """Differential quad current when each side's current cannot fall below zero."""
    half = share_magnitude * pair_current / 2
    return np.maximum(common + half, 0) - np.maximum(common - half, 0)


def switched_mean(transfer, gate_amplitude, share_magnitude, points=256):
    """Mean of the LO-switched quad current over one period for an in-phase tone."""
    angle = 2 * math.pi * (np.arange(points) + 0.5) / points
    gate = gate_amplitude * np.sin(angle)
    if np.max(np.abs(gate)) > np.max(np.abs(transfer.voltage)):
        raise ModelError(f"gate amplitude {gate_amplitude:.4g} V lies beyond the transfer sweep")
    pair = np.interp(gate, transfer.voltage, transfer.current)
    return float(np.mean(np.sign(np.sin(angle)) * quad_current(pair, share_magnitude, transfer.common)))


def fold_share(corner, code, gate_ratio):
    """Share of the pair's current that reaches the quad at code (eta), from its conversion:
    the switching mean of an in-phase tone is 2/pi of the quad current's amplitude."""
    return abs(share(corner, code)) * math.pi / 2 / gate_ratio


def compression_ratio(corner, transfers, amplitude, gate_ratio):
    """Window output at amplitude over its small-signal extrapolation, from the large-signal law.

    gate_ratio is the pair's gate amplitude over the source's open-circuit amplitude.
    """
    small = 1e-3 * amplitude
    large_sum = small_sum = 0.0
    for code in corner.table:
        if code not in transfers:
            raise ModelError(f"no transfer sweep at tail code {code}")
        magnitude = fold_share(corner, code, gate_ratio)
        large_sum += switched_mean(transfers[code], gate_ratio * amplitude, magnitude)
        small_sum += switched_mean(transfers[code], gate_ratio * small, magnitude) * amplitude / small
    if small_sum == 0:
        raise ModelError("the small-signal output is zero")
    return large_sum / small_sum


def compression_input(corner, transfers, gate_ratio, low_dbm=-40.0, high_dbm=5.0):
    """Input power (dBm) where the output has fallen 1 dB under its small-signal line.

    Returns the power and True where the law still holds within 1 dB at high_dbm.
    """
    def excess(dbm):
        return compression_ratio(corner, transfers, tone_amplitude(dbm), gate_ratio) - COMPRESSION

    if excess(low_dbm) < 0:
        raise ModelError(f"the output is already compressed at {low_dbm} dBm")
    if excess(high_dbm) > 0:
        return high_dbm, True
    return float(optimize.brentq(excess, low_dbm, high_dbm, xtol=1e-4)), False


# ------------------------------------------------------------------
# Noise estimate
# ------------------------------------------------------------------

def mixed_density(frequency, density, lo_hz, harmonics=15):
    """Baseband one-sided density (A2/Hz) of current noise of one-sided density density (A/rtHz)
    switched by a square-wave LO: each odd harmonic n carries 8/(pi n)^2 of the density at n f_LO."""
    total = 0.0
    for order in range(1, 2 * harmonics, 2):
        at = order * lo_hz
        if at > frequency[-1]:
            at = frequency[-1]
        value = np.exp(np.interp(math.log(at), np.log(frequency), np.log(density)))
        total += 8 / (math.pi * order) ** 2 * value ** 2
    return total


def window_noise(corner, densities, lo_hz):
    """rms differential load voltage from the core's current noise integrated over the window.

    densities maps tail code to (frequency, density) from .noise, and each
    cycle takes the density of the nearest code in gm.
    """
    period = 1 / corner.clock
    decay = corner.capacitance / corner.leak if corner.leak > 0 else math.inf
    variance = 0.0
    for cycle, code in enumerate(corner.table):
        nearest = min(densities, key=lambda known: abs(corner.gm[known] - corner.gm[code]))
        frequency, density = densities[nearest]
        weight = math.exp(-2 * (WINDOW_CYCLES - cycle - 0.5) * period / decay)
        variance += mixed_density(frequency, density, lo_hz) / 2 * period * weight
    return math.sqrt(variance) / corner.capacitance


def averaged_noise(frequency, density, average):
    """rms of a voltage noise of one-sided density density (V/rtHz) averaged over average seconds."""
    weight = np.sinc(frequency * average) ** 2
    return math.sqrt(np.trapezoid(density ** 2 * weight, frequency))


def reset_noise(capacitance, temp_c):
    """rms differential kT/C noise left on the two loads by the reset switches."""
    return math.sqrt(2 * BOLTZMANN * (temp_c + KELVIN) / capacitance)


def output_noise(corner, core, buffer, lo_hz, temp_c):
    """rms IF noise (V): window, reset and buffer terms, and their root sum."""
    window = corner.follower * window_noise(corner, core, lo_hz)
    reset = corner.follower * reset_noise(corner.capacitance, temp_c)
    follower = averaged_noise(buffer[0], buffer[1], 1 / corner.clock)
    return {"window": window, "reset": reset, "buffer": follower,
            "total": math.sqrt(window ** 2 + reset ** 2 + follower ** 2)}


def dynamic_range(corner, transfers, gate_ratio, noise_rms, phases):
    """Dynamic range (dB) from the 1 dB compression input down to the input whose output equals the noise."""
    reference = tone_amplitude(-20.0)
    gain = largest_output(corner, reference, phases) / reference
    if not gain > 0:
        raise ModelError("the model's output is zero")
    floor_dbm = tone_dbm(noise_rms / gain)
    compression_dbm, bounded = compression_input(corner, transfers, gate_ratio)
    return compression_dbm - floor_dbm, compression_dbm, floor_dbm, bounded
