# ----------------------------------------------------------------------------
# coupling.py   wiring capacitance of the extracted core's matched nets
# ----------------------------------------------------------------------------

import csv
import re
import sys
from pathlib import Path

# Output offset per fF at a 2.4 GHz LO, from the zero bench's quiet case at
# typical on the assembled core (0.089 mV as drawn): 0.2 fF more from lo_p to
# xp gave 2.475 mV, and 2 fF more from xp to VSS gave 0.087 mV.
LO_OFFSET_MV_PER_FF   = 11.9
FOLD_OFFSET_MV_PER_FF = -0.00087

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)(?:F)?$")
PAIRS = [("xp", "xn"), ("out_p", "out_n")]
LO_NETS = ("lo_p", "lo_n")
FOLD_NETS = ("xp", "xn")

# Each coupling against its mirror image about the pair's axis
MIRRORED = [
    (("xp", "tail"),   ("xn", "tail")),
    (("xp", "out_p"),  ("xn", "out_n")),
    (("xp", "out_n"),  ("xn", "out_p")),
    (("xp", "rf_p"),   ("xn", "rf_n")),
    (("xp", "rf_n"),   ("xn", "rf_p")),
    (("xp", "hold_n"), ("xn", "hold_n")),
    (("xp", "feed"),   ("xn", "feed")),
    (("xp", "VSS"),    ("xn", "VSS")),
    (("out_p", "VSS"), ("out_n", "VSS")),
    (("out_p", "VDD"), ("out_n", "VDD")),
]

# Nets that carry the supply ripple in the window: the supply, the tail and
# the pair's gates, which follow it by design, the loads on their caps to
# VDD, and the lines that the drivers hold high. Their couplings into xp
# against xn become a differential current that the LO mixes into the band.
VDD_FOLLOWING = ("VDD", "tail", "g", "dac_out", "rf_p", "rf_n", "out_p", "out_n", "hold_n", "rst_g")

# 0.15 fF gives 2 pi 2.4 GHz 0.15 fF 30 mV = 68 nA into one fold node, about
# 0.13 mV at the output for a supply tone 2 MHz from the LO, under half of
# the 0.3 mV aimed for there.
VDD_IMBALANCE_BOUND_FF = 0.15


class CouplingError(Exception):
    pass


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise CouplingError(f"capacitance {text!r} is not a number")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def read_capacitors(path, cell="core"):
    """Capacitance between each pair of nets of one subcircuit, in F, keyed by the sorted pair."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path} is missing")
    capacitors = {}
    inside = found = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise CouplingError(f"{path}:{number}: capacitor line has no value: {line}")
        first, second = sorted(words[1:3])
        capacitors[(first, second)] = capacitors.get((first, second), 0.0) + value(words[3])
    if not found:
        raise CouplingError(f"{path} holds no subcircuit {cell}")
    if not capacitors:
        raise CouplingError(f"{path}: subcircuit {cell} has no capacitors")
    return capacitors


def between(capacitors, first, second):
    return capacitors.get(tuple(sorted((first, second))), 0.0)


def total(capacitors, net):
    return sum(capacitance for pair, capacitance in capacitors.items() if net in pair and pair[0] != pair[1])


def figures(capacitors):
    """Matched-net totals, their couplings and imbalances in fF, and the LO imbalance's offset in mV."""
    for net in FOLD_NETS + LO_NETS + ("out_p", "out_n"):
        if total(capacitors, net) == 0.0:
            raise CouplingError(f"net {net} has no wiring capacitance; is this the core?")
    result = {}
    for first, second in PAIRS:
        result[f"{first}_ff"] = 1e15 * total(capacitors, first)
        result[f"{second}_ff"] = 1e15 * total(capacitors, second)
        result[f"{first}_{second}_ff"] = 1e15 * between(capacitors, first, second)
        result[f"{first}_imbalance_ff"] = result[f"{first}_ff"] - result[f"{second}_ff"]
    result["fold_offset_mv"] = FOLD_OFFSET_MV_PER_FF * result["xp_imbalance_ff"]
    for lo in LO_NETS:
        for fold in FOLD_NETS:
            result[f"{lo}_{fold}_ff"] = 1e15 * between(capacitors, lo, fold)

    for (first, first_to), (second, second_to) in MIRRORED:
        name = f"{first}_{first_to}_vs_{second}_{second_to}"
        result[f"{name}_ff"] = 1e15 * between(capacitors, first, first_to)
        result[f"{name}_mirror_ff"] = 1e15 * between(capacitors, second, second_to)
    into = {fold: sum(between(capacitors, fold, net) for net in VDD_FOLLOWING) for fold in FOLD_NETS}
    result["vdd_following_xp_ff"] = 1e15 * into["xp"]
    result["vdd_following_xn_ff"] = 1e15 * into["xn"]
    result["vdd_following_imbalance_ff"] = 1e15 * (into["xp"] - into["xn"])
    result["vdd_following_bound_ff"] = VDD_IMBALANCE_BOUND_FF

    # LO charge into each fold node at an edge, where lo_p rises and lo_n falls
    into_xp = result["lo_p_xp_ff"] - result["lo_n_xp_ff"]
    into_xn = result["lo_p_xn_ff"] - result["lo_n_xn_ff"]
    result["lo_imbalance_ff"] = into_xp - into_xn
    result["lo_offset_mv"] = LO_OFFSET_MV_PER_FF * result["lo_imbalance_ff"]
    return result


def write(result, path, source):
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by layout/coupling.py (make coupling) from {source}\n")
        writer = csv.writer(stream)
        writer.writerow(["figure", "value"])
        for name, number in result.items():
            writer.writerow([name, f"{number:.4g}"])


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: coupling.py EXTRACTED_NETLIST [RECORD_CSV]", file=sys.stderr)
        return 2
    try:
        result = figures(read_capacitors(arguments[0]))
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for name, number in result.items():
        print(f"{name} = {number:.4g}")
    if len(arguments) == 2:
        write(result, arguments[1], arguments[0])
    if abs(result["vdd_following_imbalance_ff"]) > VDD_IMBALANCE_BOUND_FF:
        print(f"coupling: the VDD-following nets couple {result['vdd_following_imbalance_ff']:+.3f} fF more into xp "
              f"than into xn, over the {VDD_IMBALANCE_BOUND_FF} fF bound", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
