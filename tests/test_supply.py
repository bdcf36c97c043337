# ------------------------------------------------------------------
# test_supply.py    Supply block runs: netlist copy, terms and record
# ------------------------------------------------------------------

import csv

import numpy as np
import pytest

from model import blocks, supply, tone
from model.blocks import BlockError
from model.mixer import ModelError

DESIGN = supply.DESIGN.read_text()


# ------------------------------------------------------------------
# The benches' netlist without the sequencer
# ------------------------------------------------------------------

def statement_names(text):
    return [line.split()[0].lower() for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith(("*", "+"))]


def test_copy_leaves_out_the_sequencer_and_its_bridges():
    text, inputs = supply.without_sequencer(DESIGN)
    names = statement_names(text)
    assert not any(name.startswith("a") for name in names)
    assert ".model" not in names
    assert names[-2:] == ["xdrivers", ".ends"]
    assert sorted(inputs) == sorted(supply.DRIVEN)


def test_copy_keeps_every_instance_in_order():
    text, _ = supply.without_sequencer(DESIGN)
    before = [name for name in statement_names(DESIGN) if name.startswith("x")]
    assert [name for name in statement_names(text) if name.startswith("x")] == before
    assert before[-1] == "xdrivers"


def test_each_line_keeps_its_own_driver_input():
    _, inputs = supply.without_sequencer(DESIGN)
    assert inputs["on0"] == "d0" and inputs["on30"] == "d30"
    assert [inputs[line] for line in ("en1", "en2", "en3", "rst_g", "hold_n")] == ["d31", "d32", "d33", "d34", "d35"]


def test_an_instance_after_the_drivers_fails():
    text = DESIGN.replace(".ends bhanu", "xlate VDD VSS if_p if_n buffer_extra\n.ends bhanu")
    with pytest.raises(BlockError, match="xlate"):
        supply.without_sequencer(text)


def test_a_netlist_without_drivers_fails():
    text = "\n".join(line for line in DESIGN.splitlines()
                     if not line.startswith("xdrivers") and not line.startswith("+ on0 "))
    with pytest.raises(BlockError, match="drivers"):
        supply.without_sequencer(text)


def test_a_netlist_without_a_sequencer_fails():
    text = "\n".join(line for line in DESIGN.splitlines() if not line.startswith(("a", "+ [d", ".model")))
    with pytest.raises(BlockError, match="XSPICE"):
        supply.without_sequencer(text)


def test_drivers_of_other_lines_fail():
    with pytest.raises(BlockError, match="drive"):
        supply.without_sequencer(DESIGN.replace(" rst_g hold_n drivers", " rst_x hold_n drivers"))


def test_a_netlist_without_the_top_fails():
    with pytest.raises(BlockError):
        supply.without_sequencer(DESIGN.replace(".subckt bhanu", ".subckt other"))


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def sources(state):
    _, inputs = supply.without_sequencer(DESIGN)
    return {line.split()[1]: line.split(" 0 ", 1)[1] for line in supply.input_sources(inputs, state).splitlines()}


def test_window_inputs_follow_the_code_and_invert():
    window = sources("window")
    assert len(window) == len(supply.DRIVEN)
    assert window["xdut.d0"] == "v = {vdd}*(1 - u(v(code) - 0.5))"
    assert window["xdut.d30"] == "v = {vdd}*(1 - u(v(code) - 30.5))"
    assert [window[f"xdut.d{bit}"] for bit in range(31, 36)] == ["0"] * 5


def test_hold_turns_hold_n_low_and_start_holds_every_input_low():
    hold, start = sources("hold"), sources("start")
    assert hold["xdut.d35"] == "{vdd}"
    assert hold["xdut.d34"] == "0"
    assert set(start.values()) == {"0"}
    with pytest.raises(BlockError):
        sources("reset")


def test_levels_are_judged_against_vdd():
    figures = {"level_rst_g": 0.98, "level_hold_n": 0.02, "level_en1": 0.95}
    supply.check_levels(figures, ["rst_g", "en1"], ["hold_n"], "run")
    with pytest.raises(BlockError, match="hold_n"):
        supply.check_levels(figures, ["rst_g", "hold_n"], [], "run")
    with pytest.raises(BlockError, match="rst_g"):
        supply.check_levels(figures, [], ["rst_g"], "run")


def test_control_goes_before_the_end():
    text = supply.with_control("title\nr1 a 0 1\n.end\n", [".control", "op", ".endc"])
    assert text == "title\nr1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(BlockError):
        supply.with_control("title\nr1 a 0 1\n", [".control", ".endc"])


def test_window_control_runs_every_case_once():
    control = "\n".join(supply.window_control(31, [2, 16, 31], supply.LO_STEPS, ["rst_g"]))
    for code in (2, 16, 31):
        for case in ("quiet", "sine", "cosine", "step"):
            assert control.count(f'echo "{case}_{code} = ') == 1
            assert control.count(f'echo "tail_margin_{case}_{code} = ') == 1
    assert sum(line.startswith("tran ") for line in control.splitlines()) == 13
    assert control.count('echo "split_31 = ') == 1
    assert control.count('echo "level_rst_g = ') == 1


def test_draw_run_starts_as_the_cases_do():
    control = "\n".join(supply.draw_control())
    assert "\ntran 1p 2p\n" in control
    assert "v(xdut.xcore.xp)[0] - v(xdut.xcore.xn)[0]" in control


def test_window_runs_cover_whole_lo_periods():
    control = supply.window_control(31, [2], supply.LO_STEPS)
    tran = next(line for line in control if line.startswith("tran "))
    step, stop = float(tran.split()[1]), float(tran.split()[2])
    periods = stop * supply.LO
    assert periods == pytest.approx(supply.SETTLE_PERIODS + supply.AVERAGE_PERIODS, rel=1e-5)
    assert step * supply.LO == pytest.approx(1 / supply.LO_STEPS, rel=1e-4)


# ------------------------------------------------------------------
# Terms from the runs' figures
# ------------------------------------------------------------------

def window_figures(**changes):
    figures = {"quiet_2": 1e-8, "sine_2": 1.3e-8, "cosine_2": 0.4e-8, "step_2": 1.06e-8,
               "quiet_31": 2e-8, "sine_31": 2e-8, "cosine_31": 2.3e-8, "step_31": 1.7e-8,
               "split_31": 2e-8 - 1.2e-6}
    return figures | changes


def test_path_terms_per_volt():
    near, baseband, leak = supply.path_terms(window_figures(), [2, 31], 31)
    assert near[2] == pytest.approx(complex(0.3e-8, 0.6e-8) / 0.03, rel=1e-9)
    assert near[31] == pytest.approx(complex(0, -0.3e-8) / 0.03, rel=1e-9)
    assert baseband[2] == pytest.approx(0.06e-8 / 0.03, rel=1e-9)
    assert baseband[31] == pytest.approx(-0.3e-8 / 0.03, rel=1e-9)
    assert leak == pytest.approx(1.2e-6 / supply.LEAK_SPLIT, rel=1e-9)


def test_path_terms_without_a_run_fail():
    figures = window_figures()
    del figures["cosine_31"]
    with pytest.raises(KeyError):
        supply.path_terms(figures, [2, 31], 31)


def test_read_interval_is_the_cycle_before_rst_n_falls():
    first, last = supply.read_interval()
    fall = 0.1e-9 + (2 - 0.5 + 32 + 2) / 128e6 + 0.2e-9 + 50e-12
    assert last == pytest.approx(fall, rel=1e-12)
    assert last - first == pytest.approx(1 / 128e6, rel=1e-12)
    assert first > tone.window_start() + 32 / 128e6


def write_hold(folder, name, frequencies, values):
    with open(folder / name, "w") as stream:
        stream.write(" frequency direct_real direct_imag\n")
        for frequency, value in zip(frequencies, values):
            stream.write(f" {frequency:.8e} {value.real:.8e} {value.imag:.8e}\n")


def test_direct_gain_is_the_mean_of_the_two_lo_states(tmp_path):
    frequencies = [1e5, 1e6, 1e7]
    write_hold(tmp_path, "hold_lo_p.dat", frequencies, [1e-3 + 2e-3j] * 3)
    write_hold(tmp_path, "hold_lo_n.dat", frequencies, [3e-3 - 4e-3j] * 3)
    read, values = supply.read_direct(tmp_path)
    assert list(read) == frequencies
    assert values == pytest.approx(np.array([2e-3 - 1e-3j] * 3))


def test_hold_runs_on_other_frequencies_fail(tmp_path):
    write_hold(tmp_path, "hold_lo_p.dat", [1e5, 1e6, 1e7], [0j] * 3)
    write_hold(tmp_path, "hold_lo_n.dat", [1e5, 2e6, 1e7], [0j] * 3)
    with pytest.raises(BlockError):
        supply.read_direct(tmp_path)


def test_a_missing_hold_run_fails(tmp_path):
    write_hold(tmp_path, "hold_lo_p.dat", [1e5, 1e6, 1e7], [0j] * 3)
    with pytest.raises(BlockError, match="hold_lo_n.dat"):
        supply.read_direct(tmp_path)


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def test_grid_holds_the_points_about_the_lo():
    for offset in (0, 0.5e6, 1e6, 2e6, 5e6):
        assert supply.LO + offset in supply.GRID and supply.LO - offset in supply.GRID
    assert supply.GRID[0] == 1e6 and supply.GRID[-1] == 2.6e9
    assert supply.CHECK in supply.GRID
    assert list(supply.GRID) == sorted(set(supply.GRID))


@pytest.mark.parametrize("frequency, name", [(2.4e9, "2400mhz"), (2.3995e9, "2399p5mhz"), (1e6, "1mhz")])
def test_labels_are_figure_names(frequency, name):
    assert supply.label(frequency) == name


@pytest.mark.parametrize("model, transistors, expected", [
    (0.30, 0.20, 2.0), (0.12, 0.10, 0.4), (0.08, 0.10, -0.4),
    (1.30, 1.00, 1.2), (0.80, 1.00, -0.8), (0.05, 0.0, 1.0),
])
def test_agreement(model, transistors, expected):
    assert supply.agreement(model, transistors) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("model, transistors", [(0.1, -0.1), (float("nan"), 0.1), (0.1, float("inf"))])
def test_agreement_refuses_bad_figures(model, transistors):
    with pytest.raises(ModelError):
        supply.agreement(model, transistors)


def test_same_draw_passes_close_splits_and_fails_others():
    supply.same_draw(-1.3216e-3, -1.3210e-3)
    supply.same_draw(1e-15, 0.0)
    with pytest.raises(ModelError, match="other mismatch"):
        supply.same_draw(-1.0271e-3, -1.3210e-3)
    with pytest.raises(ModelError):
        supply.same_draw(2e-5, 0.0)


# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------

def write_model_run(out, run, name, values):
    folder = out / run / "spec" / "supply" / name
    folder.mkdir(parents=True)
    with open(folder / supply.BAND, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["ripple_hz", "psr_model_mv"])
        writer.writerows([f"{frequency:.10g}", f"{value:.6g}"] for frequency, value in zip(supply.GRID, values))


def write_lo_run(out, run, name, text):
    folder = out / run / "spec" / "supply_lo" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def band_folder(tmp_path):
    for sample in (0, 1, 2):
        name = "typical" if sample == 0 else f"typical_sample_{sample}"
        write_model_run(tmp_path, "model_typical", name, [0.1 * (sample + 1)] * len(supply.GRID))
        write_lo_run(tmp_path, "lo_typical", name, f"offset_mv = 0.1\npsr_lo_mv = {0.2 + sample}\n"
                                                   f"psr_model_lo_mv = 0.2\nsupply_agreement = 0.1\n")
    return tmp_path


def test_record_gathers_model_and_transistor_rows(tmp_path):
    out = band_folder(tmp_path)
    runs = supply.expected_runs([], 2)
    target = tmp_path / "supply_band.csv"
    count = supply.record(out, target, "make supply-band", runs, runs)
    assert count == 3 * len(supply.GRID) + 3
    lines = target.read_text().splitlines()
    assert lines[0].startswith("# generated by make supply-band")
    rows = list(csv.DictReader(lines[1:]))
    points = [row for row in rows if row["source"] == "transistors"]
    assert [(row["sample"], float(row["psr_mv"])) for row in points] == [("0", 0.2), ("1", 1.2), ("2", 2.2)]
    assert {float(row["ripple_hz"]) for row in points} == {supply.CHECK}
    second = [float(row["psr_mv"]) for row in rows if row["source"] == "model" and row["sample"] == "2"]
    assert second == pytest.approx([0.3] * len(supply.GRID))


def test_record_without_an_expected_run_fails(tmp_path):
    out = band_folder(tmp_path)
    with pytest.raises(BlockError, match="typical sample 3"):
        supply.record_rows(out, supply.expected_runs([], 3), supply.expected_runs([], 2))
    with pytest.raises(BlockError, match="fast_hot sample 0"):
        supply.record_rows(out, supply.expected_runs([], 2), supply.expected_runs(["fast_hot"], 2))


def test_record_of_a_failed_run_fails(tmp_path):
    out = band_folder(tmp_path)
    write_lo_run(out, "lo_typical", "typical_sample_3", "cases: case quiet failed\n")
    with pytest.raises(BlockError, match="psr_lo_mv"):
        supply.record_rows(out, supply.expected_runs([], 2), supply.expected_runs([], 3))
    (out / "model_typical" / "spec" / "supply" / "typical_sample_3").mkdir()
    with pytest.raises(BlockError, match="missing"):
        supply.record_rows(out, supply.expected_runs([], 3), supply.expected_runs([], 2))


def test_record_of_another_grid_fails(tmp_path):
    out = band_folder(tmp_path)
    table = out / "model_typical" / "spec" / "supply" / "typical" / supply.BAND
    table.write_text(table.read_text().replace("\n2400000000,", "\n2400100000,"))
    with pytest.raises(BlockError, match="grid"):
        supply.record_rows(out, supply.expected_runs([], 2), supply.expected_runs([], 2))


@pytest.mark.parametrize("name, expected", [("typical", ("typical", 0)), ("slow_cold", ("slow_cold", 0)),
                                            ("typical_sample_12", ("typical", 12))])
def test_run_names(name, expected):
    assert supply.run_name(name) == expected
