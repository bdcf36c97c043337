# ----------------------------------------------------------------------------
# core_bench.py   core's band-edge share, as extracted and at pre_layout=1
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from benches import common, pre_layout

DECK    = Path(__file__).resolve().parent / "leaves" / "core.sp"
FIGURES = ("gm_low_ms", "gm_2500mhz_ms", "pair_gm_ms", "share_2500mhz", "eta_2500mhz")


def deck(header, netlist):
    title, body = DECK.read_text().split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def main():
    try:
        header, netlist, folder = common.environment()
    except common.RunError as error:
        print(f"core_bench: {error}", file=sys.stderr)
        return 2

    # The extraction as signoff gives it, then every extracted device at
    # pre_layout=1, which puts back the overlap capacitance that Magic leaves out
    try:
        extracted = common.run_deck(folder, "core", deck(header, netlist), FIGURES)
        copy, devices = pre_layout.rewrite(netlist, folder)
        restored = common.run_deck(folder, "core_pre_layout", deck(header, copy), FIGURES)
    except (common.RunError, pre_layout.NetlistError) as error:
        print(f"core_bench: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {extracted[name]:.6g}")
    for name in FIGURES:
        print(f"{name}_pre_layout = {restored[name]:.6g}")
    print(f"pre_layout_devices = {devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
