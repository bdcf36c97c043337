# ------------------------------------------------------------------
# test_offset_budget.py   netlist edits of the offset budget runs
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))
import offset_budget  # noqa: E402

CELLS  = (Path(__file__).parent / "cases" / "budget_cells.spice").read_text()
HEADER = """* typical
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=trap reltol=1e-3
"""


def device_lines(text, name):
    return [line for line in text.split("\n") if line.startswith(name + " ")]


# ------------------------------------------------------------------
# Mismatch switched off
# ------------------------------------------------------------------

def test_named_cell_loses_its_mismatch_only():
    text = offset_budget.without_mismatch(CELLS, ["quad"])
    assert all(line.endswith(" mm_ok=0") for line in device_lines(text, "XM1") + device_lines(text, "XM2"))
    assert not any("mm_ok" in line for line in device_lines(text, "XMFP") + device_lines(text, "XR1"))


def test_only_keeps_one_cell():
    text = offset_budget.without_mismatch(CELLS, [], only="quad")
    assert not any("mm_ok" in line for line in device_lines(text, "XM1"))
    assert device_lines(text, "XMFP")[0].endswith(" mm_ok=0")
    assert device_lines(text, "XR1")[0].endswith(" mm_ok=0")


def test_unknown_cell_fails():
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.without_mismatch(CELLS, ["nocell"])
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.without_mismatch(CELLS, [], only="nocell")


CORE = (Path(__file__).parent / "cases" / "budget_core.spice").read_text()


def test_core_group_keeps_its_devices_alone():
    text = offset_budget.without_mismatch(CORE + CELLS, [], only="core/pair")
    assert not any("mm_ok" in line for line in device_lines(text, "X2") + device_lines(text, "X3"))
    for name in ("X0", "X1", "X4", "X5", "X6", "XM1", "XMFP"):
        assert device_lines(text, name)[0].endswith(" mm_ok=0"), name
    assert "mm_ok" not in device_lines(text, "Cw1")[0]


def test_core_groups_split_by_model_and_gate():
    kept = {}
    for group in offset_budget.CORE_GROUPS:
        text = offset_budget.without_mismatch(CORE, [], only=f"core/{group}")
        kept[group] = sorted(line.split()[0] for line in text.split("\n")
                             if line.startswith("X") and "mm_ok" not in line)
    assert kept == {"pair": ["X2", "X3"], "mirror": ["X0"], "reset": ["X4"], "quad": ["X1"], "fold": ["X5", "X6"],
                    "series": ["X5"], "sinks": ["X6"]}


def test_unknown_or_empty_group_fails():
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.without_mismatch(CORE, [], only="core/nogroup")
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.without_mismatch(CELLS, [], only="quad/pair")


# ------------------------------------------------------------------
# Supply cases
# ------------------------------------------------------------------

ZERO_DECK = """Bhanu case ripple_000
.param aripple = 0.03
.param kstep = 1.5
.param flo = 2.4e+09
.include stimulus.spice
.control
run
.endc
"""


def test_supply_deck_sets_the_tone_and_the_step():
    deck = offset_budget.supply_deck(ZERO_DECK, 2.398e9)
    assert ".param kstep = 1\n" in deck and "kstep = 1.5" not in deck
    lines = deck.split("\n")
    assert lines[lines.index(".include stimulus.spice") + 1] == ".param fripple = 2.398e+09"


def test_supply_deck_without_its_lines_fails():
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.supply_deck(ZERO_DECK.replace(".param kstep = 1.5\n", ""), 2.398e9)
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.supply_deck(ZERO_DECK.replace(".include stimulus.spice\n", ""), 2.398e9)


# ------------------------------------------------------------------
# Sizes and header
# ------------------------------------------------------------------

def test_resize_by_prefix():
    text = offset_budget.resized(CELLS, *offset_budget.parse_size("buffer:XMF=40u,0.5u,8"))
    assert "w=40u l=0.5u ng=8" in device_lines(text, "XMFP")[0]
    assert "w=40u l=2u ng=4" in device_lines(text, "XMSP")[0]
    text = offset_budget.resized(CELLS, *offset_budget.parse_size("quad=32u,0.3u,8"))
    assert "w=32u l=0.3u ng=8" in device_lines(text, "XM2")[0]


def test_garbled_size_fails():
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.parse_size("quad=32,0.3u")


def test_header_draws_mismatch_with_the_seed():
    text = offset_budget.mismatch_header(HEADER, 7)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "hbt_typ_mismatch" in text
    assert "dio_tt_mismatch" not in text
    assert ".option seed=7 method=trap" in text
    assert offset_budget.mismatch_header(text, 7) == text


def test_header_without_sections_fails():
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.mismatch_header(".option seed=1\n", 3)
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.mismatch_header(HEADER.replace(".option seed=1 ", ".option "), 3)


def test_summary_of_known_values():
    mean, sigma = offset_budget.summary([1.0, -1.0, 3.0, -3.0])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx((20 / 3) ** 0.5)


# ------------------------------------------------------------------
# Records
# ------------------------------------------------------------------

def record_options(tmp_path, **given):
    values = {"figure": None, "ripple": None, "record": tmp_path / "record.csv", "arguments": ["BASE", "OUT"]}
    return argparse.Namespace(**(values | given))


def test_record_of_a_figure(tmp_path):
    options = record_options(tmp_path, figure="mixed_ua_2398mhz")
    offset_budget.write_record(options, {"all": [(1, 1, 2.5), (2, 2, 7.25)], "pair": [(1, 1, 3.0)]})
    lines = options.record.read_text().splitlines()
    assert lines[0] == "# generated by benches/blocks/offset_budget.py BASE OUT"
    assert lines[1:] == ["variant,seed,mixed_ua_2398mhz", "all,1,2.5", "all,2,7.25", "pair,1,3"]


def test_record_of_the_supply_cases(tmp_path):
    options = record_options(tmp_path, ripple=2.398e9)
    offset_budget.write_record(options, {"all": [(3, -1.5, 0.25)]})
    assert options.record.read_text().splitlines()[1:] == ["variant,seed,quiet_if_mv,psr_mv", "all,3,-1.5,0.25"]
