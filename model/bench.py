# ------------------------------------------------------------------
# bench.py    Model bench: dynamic range at 4 MHz and 1 MHz
# ------------------------------------------------------------------

import sys

from model import blocks, mixer, runs, tone

SLOW_SEL   = 3
SLOW_CLOCK = 32e6


def figures(runner):
    """Dynamic range and its parts at the 4 MHz and 1 MHz windows, 2.4 GHz LO.

    The noise is an estimate from block .noise runs, because ngspice has no
    periodic noise analysis: the core's current noise at the LO harmonics is
    folded to baseband and integrated over the window, the buffer's output
    noise is averaged over the read-out cycle, and the reset leaves kT/C.
    """
    fast, info = runs.gathered(runner, tone.TONE_LO)
    slow_capacitance = runner.load(SLOW_SEL, max(fast.table))
    slow = mixer.Corner(fast.table, fast.gm, fast.conversion, slow_capacitance, fast.leak,
                        fast.follower, fast.offset, SLOW_CLOCK)

    transfers = runner.transfer(fast.table)
    densities, buffer = runner.noise(sorted(fast.conversion), info["level"])

    results = []
    for suffix, corner in (("", fast), ("_1mhz", slow)):
        noise = mixer.output_noise(corner, densities, buffer, tone.TONE_LO, runner.temp)
        span, compression, floor, bounded = mixer.dynamic_range(
            corner, transfers, info["gate_ratio"], noise["total"], tone.PHASES)
        on = mixer.largest_output(corner, mixer.tone_amplitude(runs.TONE_DBM), tone.PHASES)
        results += [
            (f"dr{suffix}_db",                     span),
            (f"compression{suffix}_dbm",           compression),
            (f"compression{suffix}_bounded",       float(bounded)),
            (f"noise_floor{suffix}_dbm",           floor),
            (f"noise_estimate{suffix}_uv",         1e6 * noise["total"]),
            (f"window_noise_estimate{suffix}_uv",  1e6 * noise["window"]),
            (f"buffer_noise_estimate{suffix}_uv",  1e6 * noise["buffer"]),
            (f"reset_noise_estimate{suffix}_uv",   1e6 * noise["reset"]),
            (f"on{suffix}_mv",                     1e3 * on),
        ]
    return results


def main():
    try:
        header, netlist, folder = blocks.environment()
        vdd, temp = runs.corner_environment()
        runner = runs.Runner(folder / "model", header, netlist, vdd, temp)
        results = figures(runner)
    except (blocks.BlockError, mixer.ModelError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
