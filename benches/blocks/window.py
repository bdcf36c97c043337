# ------------------------------------------------------------------
# window.py   pair gm over one window against the ideal
# ------------------------------------------------------------------

"""Reads window.dat of the review_window run (columns time, gm, code, win)
from the run folder ($SIGNOFF_DIR, or the one argument) and prints the
window's shape against 0.75 - 0.25 cos of the same length, and the
rejection of a tone 10 MHz off the LO that each window gives."""

import math
import os
import sys

import numpy as np

CLOCK_CYCLES = 32
OFFSET_HZ    = 10e6
START_PHASES = (0.0, 45.0, 90.0, 135.0)
MINIMUM_ROWS = 100
TOP_LEVEL    = 0.8


class WindowError(Exception):
    pass


# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------

def read_window(path):
    if not os.path.isfile(path):
        raise WindowError(f"{path} is missing")
    with open(path) as stream:
        header = stream.readline().split()
        if header != ["time", "gm", "code", "win"]:
            raise WindowError(f"{path}: columns {header} are not time gm code win")
        try:
            rows = [[float(word) for word in line.split()] for line in stream if line.strip()]
        except ValueError as error:
            raise WindowError(f"{path}: unreadable line ({error})") from None
    if len(rows) < MINIMUM_ROWS or any(len(row) != 4 for row in rows):
        raise WindowError(f"{path}: {len(rows)} rows, or a row without four values")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(header)}


def window_edges(time, marker):
    """Times where the window marker rises and falls through 0.5."""
    above = marker > 0.5
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) != 2 or above[changes[0]] or not above[changes[1]]:
        raise WindowError("the window marker does not rise once and then fall once")
    edges = []
    for index in changes:
        t0, t1, v0, v1 = time[index], time[index + 1], marker[index], marker[index + 1]
        edges.append(t0 + (0.5 - v0) * (t1 - t0) / (v1 - v0))
    return edges


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def ideal(time, start, length):
    phase = 2 * math.pi * (time - start) / length
    inside = (time >= start) & (time <= start + length)
    return np.where(inside, 0.75 - 0.25 * np.cos(phase), 0.0)


def integral(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def rejection_db(time, gm, start, offset_hz=OFFSET_HZ):
    """On-frequency output over the largest off-frequency output of four start phases.

    The held output is the integral of gm(t) times the tone's product with
    the LO, which is a constant on frequency and a cosine at the offset off it.
    """
    on = abs(integral(time, gm))
    off = max(abs(integral(time, gm * np.cos(2 * math.pi * offset_hz * (time - start) + math.radians(phase))))
              for phase in START_PHASES)
    if on == 0 or off == 0:
        raise WindowError("the window integrates to zero")
    return 20 * math.log10(on / off)


def top_centroid(time, values, level=TOP_LEVEL):
    """Centre of the part of a window above a share of its peak, which the
    floor before the window and the cut at its end leave alone."""
    weight = np.maximum(values / np.max(values) - level, 0.0)
    return integral(time, time * weight) / integral(time, weight)


def figures(record):
    time, gm = record["time"], record["gm"]
    start, stop = window_edges(time, record["win"])
    length = stop - start
    period = length / CLOCK_CYCLES
    if np.max(gm) <= 0:
        raise WindowError("gm is never positive, so the input or a drain is reversed")

    # The tail runs before the window too, so only the window and the hold count.
    after = time >= start
    time, gm = time[after], gm[after]
    peak = float(np.max(gm))
    inside = time <= stop
    shape = ideal(time, start, length)

    first = float(np.interp(start + 0.5 * period, time, gm)) / peak
    last = float(np.interp(stop - 0.5 * period, time, gm)) / peak
    lag = (top_centroid(time, gm) - (start + 0.5 * length)) / period
    scaled = gm[inside] / peak
    rms = float(np.sqrt(np.mean((scaled - shape[inside]) ** 2)))
    return {
        "window_peak_ms":        1e3 * peak,
        "window_first":          first,
        "window_last":           last,
        "window_lag_cycles":     lag,
        "window_rms_pct":        100 * rms,
        "window_rejection_db":   rejection_db(time, gm, start),
        "ideal_rejection_db":    rejection_db(time, shape, start),
    }


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("window: give the run folder, or run as a signoff post script", file=sys.stderr)
        return 2
    try:
        values = figures(read_window(os.path.join(folder, "window.dat")))
    except WindowError as error:
        print(f"window: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
