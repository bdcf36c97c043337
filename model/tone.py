# ------------------------------------------------------------------
# tone.py    Model against transistors on the tone bench's output
# ------------------------------------------------------------------

import sys

from benches import measure
from model import blocks, mixer, runs

TONE_LO    = 2.4e9
OFF_OFFSET = 10e6
CLOCK      = 128e6
EDGE       = 0.1e-9
RESET      = 2
PHASES     = tuple(float(phase) for phase in measure.PHASES)


def window_start(clock=CLOCK, reset_cycles=RESET):
    """First rising clock edge after rst_n rises in the case decks, where the window opens."""
    return EDGE + reset_cycles / clock


def model_error(model_mv, transistor_mv):
    """Model's output against the transistors', in percent, with its sign."""
    if not transistor_mv > 0:
        raise mixer.ModelError(f"the transistors' output is {transistor_mv:.4g} mV")
    return 100 * (model_mv / transistor_mv - 1)


def main():
    try:
        header, netlist, folder = blocks.environment()
        vdd, temp = runs.corner_environment()
        transistor_mv = 1e3 * measure.phase_outputs(folder, "on", "vif")

        runner = runs.Runner(folder / "model", header, netlist, vdd, temp)
        corner, _ = runs.gathered(runner, TONE_LO)
        amplitude = mixer.tone_amplitude(runs.TONE_DBM)
        start = window_start()
        on = mixer.largest_output(corner, amplitude, PHASES, 0.0, start)
        off = mixer.largest_output(corner, amplitude, PHASES, OFF_OFFSET, start)
        error = model_error(1e3 * on, transistor_mv)
    except (blocks.BlockError, mixer.ModelError, measure.MeasurementError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    print(f"model_on_mv = {1e3 * on:.6g}")
    print(f"model_rejection_db = {measure.rejection_db(on, off):.6g}")
    print(f"model_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
