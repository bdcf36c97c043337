# ------------------------------------------------------------------
# test_offset_budget.py   netlist edits of the offset budget runs
# ------------------------------------------------------------------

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
