# ------------------------------------------------------------------
# plots.py    Datasheet curves from the recorded runs
# ------------------------------------------------------------------

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from benches import common

STYLES = {"typical": ("tab:blue", "-"), "slow_cold": ("tab:green", "--"), "fast_hot": ("tab:red", ":")}
SIZE   = (6.0, 3.6)
DPI    = 100


class PlotError(Exception):
    pass


def read_record(path, columns):
    """Rows of a recorded CSV whose first line is its generated-file comment."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or not lines[0].startswith("#"):
        raise PlotError(f"{path}: the first line does not name its generator")
    rows = list(csv.DictReader(lines[1:]))
    if not rows:
        raise PlotError(f"{path}: no rows")
    for column in columns:
        if column not in rows[0]:
            raise PlotError(f"{path}: column {column} is missing")
    return rows


def by_corner(rows, x, y):
    curves = {}
    for row in rows:
        curves.setdefault(row["corner"], ([], []))
        curves[row["corner"]][0].append(float(row[x]))
        curves[row["corner"]][1].append(float(row[y]))
    return curves


def finish(figure, axes, path, xlabel, ylabel):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------

def lo_plot(records, out):
    model = by_corner(read_record(records / "model_lo_sweep.csv", ["corner", "lo_hz", "on_mv"]),
                      "lo_hz", "on_mv")
    points = read_record(records / "lo_sweep.csv", ["lo_hz", "on_mv"])
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (lo, output) in model.items():
        color, line = STYLES.get(corner, ("black", "-"))
        axes.plot([value / 1e9 for value in lo], output, color=color, linestyle=line, label=f"model, {corner}")
    axes.plot([float(row["lo_hz"]) / 1e9 for row in points], [float(row["on_mv"]) for row in points],
              "o", color="tab:blue", label="transistors, typical")
    axes.axhline(25, color="black", linewidth=0.8, label="specification limit")
    axes.set_ylim(bottom=0)
    finish(figure, axes, out / "output_lo.png", "LO frequency (GHz)", "Output, -20 dBm tone (mV)")


def offset_plot(records, out):
    rows = read_record(records / "model_response.csv", ["corner", "offset_hz", "model_db", "ideal_db"])
    model = by_corner(rows, "offset_hz", "model_db")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (offset, response) in model.items():
        color, line = STYLES.get(corner, ("black", "-"))
        axes.plot([value / 1e6 for value in offset], response, color=color, linestyle=line, label=f"model, {corner}")
    typical = [row for row in rows if row["corner"] == "typical"] or rows
    axes.plot([float(row["offset_hz"]) / 1e6 for row in typical], [float(row["ideal_db"]) for row in typical],
              color="gray", linewidth=0.8, label="ideal window")
    axes.axhline(-19, color="black", linewidth=0.8, label="specification limit at 10 MHz")
    axes.set_ylim(-60, 3)
    finish(figure, axes, out / "response_offset.png", "RF offset from the LO (MHz)", "Response (dB)")


def gm_plot(records, out):
    table = common.read_table()
    gm = by_corner(read_record(records / "model_gm_code.csv", ["corner", "code", "gm_ms"]), "code", "gm_ms")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (codes, values) in gm.items():
        lookup = dict(zip(codes, values))
        color, line = STYLES.get(corner, ("black", "-"))
        axes.step(range(32), [lookup[float(code)] for code in table], where="mid", color=color,
                  linestyle=line, label=f"gm, {corner}")
    peak = max(dict(zip(*gm["typical"])).values()) if "typical" in gm else 1.0
    ideal = [peak * (0.75 - 0.25 * math.cos(2 * math.pi * (cycle + 0.5) / 32)) / 0.9988 for cycle in range(32)]
    axes.plot(range(32), ideal, color="gray", linewidth=0.8, label="0.75 - 0.25 cos, typical peak")
    axes.set_ylim(bottom=0)
    finish(figure, axes, out / "gm_window.png", "Window cycle", "Pair gm (mS)")


def ripple_plot(records, out):
    rows = read_record(records / "ripple_sweep.csv", ["ripple_hz", "psr_mv"])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog([float(row["ripple_hz"]) / 1e6 for row in rows], [float(row["psr_mv"]) for row in rows],
                "o-", color="tab:blue", label="transistors, typical, 2.4 GHz LO")
    axes.axhline(3, color="black", linewidth=0.8, label="specification limit (at 50 MHz)")
    finish(figure, axes, out / "supply_ripple.png", "Supply ripple frequency (MHz), 30 mV peak",
           "Output change (mV)")


def supply_band_plot(records, out):
    rows = read_record(records / "supply_band.csv", ["source", "corner", "sample", "ripple_hz", "psr_mv"])
    model = [row for row in rows if row["source"] == "model"]
    points = [row for row in rows if row["source"] == "transistors"]
    lo = 2.4e9
    figure, (whole, near) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))

    # Band of the typical samples, then each corner's nominal curve
    samples = {}
    for row in model:
        if row["corner"] == "typical" and int(row["sample"]) > 0:
            samples.setdefault(float(row["ripple_hz"]), []).append(float(row["psr_mv"]))
    frequencies = sorted(samples)
    nominal = {}
    for row in model:
        if int(row["sample"]) == 0:
            nominal.setdefault(row["corner"], []).append((float(row["ripple_hz"]), float(row["psr_mv"])))

    for axes, scale, low, high in ((whole, 1e6, 1e6, 2.6e9), (near, 1e6, lo - 5e6, lo + 5e6)):
        shift = 0 if axes is whole else lo
        if frequencies:
            chosen = [frequency for frequency in frequencies if low <= frequency <= high]
            axes.fill_between([(frequency - shift) / scale for frequency in chosen],
                              [min(samples[frequency]) for frequency in chosen],
                              [max(samples[frequency]) for frequency in chosen],
                              color="tab:blue", alpha=0.25,
                              label=f"model, typical, {len(samples[frequencies[0]])} samples")
        for corner, curve in sorted(nominal.items()):
            color, line = STYLES.get(corner, ("black", "-"))
            chosen = sorted(point for point in curve if low <= point[0] <= high)
            axes.plot([(frequency - shift) / scale for frequency, _ in chosen], [value for _, value in chosen],
                      color=color, linestyle=line, label=f"model, {corner}")
        for corner in sorted({row["corner"] for row in points}):
            color, _ = STYLES.get(corner, ("black", "-"))
            for sampled, fill, name in ((False, color, "nominal"), (True, "none", "samples")):
                chosen = [row for row in points if row["corner"] == corner and (int(row["sample"]) > 0) == sampled]
                if chosen:
                    axes.plot([(float(row["ripple_hz"]) - shift) / scale for row in chosen],
                              [float(row["psr_mv"]) for row in chosen], "o", color=color,
                              markerfacecolor=fill, label=f"transistors, {corner}, {name}")
        axes.axhline(0.3, color="gray", linewidth=0.8, label="0.3 mV goal")
        axes.grid(True, alpha=0.3)
        axes.set_ylabel("Output change (mV), 30 mV peak")
    whole.set_xscale("log")
    whole.set_yscale("log")
    whole.set_xlabel("Supply ripple frequency (MHz)")
    near.set_xlabel("Ripple offset from the 2.4 GHz LO (MHz)")
    near.set_ylim(bottom=0)
    near.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "supply_band.png", dpi=DPI)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m benches.plots RECORDS_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    records, out = Path(arguments[0]), Path(arguments[1])
    try:
        for plot in (lo_plot, offset_plot, gm_plot, ripple_plot, supply_band_plot):
            plot(records, out)
    except (PlotError, common.RunError, KeyError, ValueError) as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
