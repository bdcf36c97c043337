#!/usr/bin/env python3
# ------------------------------------------------------------------
# mim_area.py    MIM area of a netlist against rule MIM.gR
# ------------------------------------------------------------------

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

RECOMMENDED_UM2 = 174800.0
MIM_CELL        = "cap_cmim"

# Kit cells that hold no MIM. Any other cell must be defined in the inputs.
KIT_CELLS  = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
              "rppd", "rsil", "rhigh", "cparasitic"}
KIT_PREFIX = "sg13g2_"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER   = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
BUS      = re.compile(r"^(.*)\[(\d+):(\d+)\]$")


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------
# Netlist reader
# ------------------------------------------------------------------

def spice_number(text, where):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(path):
    """Joins continuation lines, keeping the xschem forms **.subckt and **.ends."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if line.startswith("**."):
            line = line[2:]
        elif not line or line.startswith("*"):
            continue
        line = line.split(";")[0].split("$ ")[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read_cells(paths):
    cells = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise NetlistError(f"{path}: no such file")
        current = None
        for number, line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise NetlistError(f"{path}:{number}: .subckt with no name")
                name = words[1].lower()
                if name in cells:
                    raise NetlistError(f"{path}:{number}: cell {name} is defined twice")
                current = cells[name] = []
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x") and current is not None:
                current.append((f"{path}:{number}", words))
    return cells


def instance(where, words):
    """Returns the cell, the copy count and the parameters of one X line."""
    positional = [word for word in words[1:] if "=" not in word]
    if not positional:
        raise NetlistError(f"{where}: instance {words[0]} names no cell")
    cell = positional[-1].lower()

    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not value:
                raise NetlistError(f"{where}: parameter {key} has no value")
            parameters[key.lower()] = value

    copies = 1
    bus = BUS.match(words[0])
    if bus:
        copies = abs(int(bus.group(2)) - int(bus.group(3))) + 1
    multiplier = spice_number(parameters.get("m", "1"), where)
    if multiplier != int(multiplier) or multiplier < 1:
        raise NetlistError(f"{where}: m={parameters['m']} is not a whole count")
    return cell, copies * int(multiplier), parameters


# ------------------------------------------------------------------
# Area
# ------------------------------------------------------------------

def mim_area(cells, top, trail=()):
    """MIM area in um2 of one copy of top, and the area of each capacitor size."""
    if top in trail:
        raise NetlistError(f"cell {top} contains itself")
    if top not in cells:
        raise NetlistError(f"cell {top} is not defined in the inputs")

    total = 0.0
    sizes = Counter()
    for where, words in cells[top]:
        cell, count, parameters = instance(where, words)
        if cell == MIM_CELL:
            for key in ("w", "l"):
                if key not in parameters:
                    raise NetlistError(f"{where}: {MIM_CELL} {words[0]} has no {key}")
            width = spice_number(parameters["w"], where) * 1e6
            length = spice_number(parameters["l"], where) * 1e6
            if width <= 0 or length <= 0:
                raise NetlistError(f"{where}: {MIM_CELL} {words[0]} is {width} x {length} um")
            total += count * width * length
            sizes[(width, length)] += count
        elif cell in cells:
            area, inner = mim_area(cells, cell, trail + (top,))
            total += count * area
            for size, number in inner.items():
                sizes[size] += count * number
        elif cell not in KIT_CELLS and not cell.startswith(KIT_PREFIX):
            raise NetlistError(f"{where}: cell {cell} is not defined in the inputs")
    return total, sizes


def main(argv):
    parser = argparse.ArgumentParser(description="MIM area of a netlist against rule MIM.gR")
    parser.add_argument("--top", required=True, help="top cell")
    parser.add_argument("netlists", nargs="+")
    arguments = parser.parse_args(argv[1:])

    try:
        cells = read_cells(arguments.netlists)
        total, sizes = mim_area(cells, arguments.top.lower())
    except NetlistError as error:
        print(f"mim_area: {error}", file=sys.stderr)
        return 1
    if total <= 0:
        print(f"mim_area: {arguments.top} holds no {MIM_CELL}", file=sys.stderr)
        return 1

    print(f"{'w um':>8} {'l um':>8} {'count':>6} {'area um2':>10}")
    for (width, length), count in sorted(sizes.items(), reverse=True):
        print(f"{width:>8.2f} {length:>8.2f} {count:>6d} {count * width * length:>10.0f}")
    print(f"mim_area_um2 = {total:.0f}")
    print(f"mim_recommended_um2 = {RECOMMENDED_UM2:.0f}")
    print(f"mim_ratio = {total / RECOMMENDED_UM2:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
