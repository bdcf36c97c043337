# ------------------------------------------------------------------
# test_pre_layout.py    Rewrite of extracted devices to pre_layout=1
# ------------------------------------------------------------------

import re

import pytest

from benches import cases, pre_layout
from benches.pre_layout import NetlistError

CASES = cases.ROOT / "tests" / "cases"

# Lines of pre_layout_extracted.spice that the rewrite changes, 1-based
EXTRACTED_CHANGES = {
    12: "X0 out in VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=1",
    14: "+ w=2u l=0.13u pre_layout=1 rfmode=1",
    15: "X2 out out VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout = 1",
}


def expected_lines(path, changes):
    lines = path.read_text().split("\n")
    for number, text in changes.items():
        assert lines[number - 1] != text
        lines[number - 1] = text
    return lines


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

def test_extracted_devices_and_nothing_else_change(tmp_path):
    source = CASES / "pre_layout_extracted.spice"
    path, changed = pre_layout.rewrite(source, tmp_path)
    assert changed == 3
    assert path.parent == tmp_path.resolve()
    assert path.read_text().split("\n") == expected_lines(source, EXTRACTED_CHANGES)
    assert "pre_layout=0" in source.read_text()


def test_schematic_devices_keep_their_lines(tmp_path):
    path, _ = pre_layout.rewrite(CASES / "pre_layout_extracted.spice", tmp_path)
    text = path.read_text()
    assert "XN0 y a VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1\n" in text
    assert "XP0 y a VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1\n+ m=1\n" in text
    assert len(re.findall(r"pre_layout\s*=\s*1", text)) == 3
    assert not re.search(r"pre_layout\s*=\s*0", text)


def test_included_files_are_rewritten_too(tmp_path):
    path, changed = pre_layout.rewrite(CASES / "pre_layout_include.spice", tmp_path)
    assert changed == 4
    copy = tmp_path.resolve() / "pre_layout_extracted_pre_layout.spice"
    lines = path.read_text().split("\n")
    assert lines[4] == f".include {copy}"
    assert lines[5] == f'.include "{(CASES / "pre_layout_schematic.spice").resolve()}"'
    assert lines[9] == "X0 out in VSS VSS sg13_lv_nmos w=4u l=0.13u pre_layout=1"
    assert copy.read_text().split("\n") == expected_lines(CASES / "pre_layout_extracted.spice", EXTRACTED_CHANGES)


def test_a_device_already_at_one_is_not_counted(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text((CASES / "pre_layout_extracted.spice").read_text().replace("l=0.5u pre_layout=0", "l=0.5u pre_layout=1"))
    _, changed = pre_layout.rewrite(source, tmp_path)
    assert changed == 2


def test_copy_never_overwrites_its_source(tmp_path):
    source = tmp_path / "cells_pre_layout.spice"
    text = (CASES / "pre_layout_extracted.spice").read_text()
    source.write_text(text)
    path, _ = pre_layout.rewrite(source, tmp_path)
    assert path != source
    assert source.read_text() == text


# ------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("pre_layout_schematic.spice", "no extracted MOS"),
    ("pre_layout_missing_setting.spice", "X1 has no pre_layout"),
    ("pre_layout_mixed.spice", "X1 has no pre_layout"),
    ("pre_layout_bad_value.spice", "pre_layout={x}"),
])
def test_netlist_that_cannot_be_rewritten_fails(tmp_path, name, words):
    with pytest.raises(NetlistError, match=words):
        pre_layout.rewrite(CASES / name, tmp_path)
    assert not list(tmp_path.iterdir())


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        pre_layout.rewrite(tmp_path / "cells.spice", tmp_path)


def test_missing_include_fails(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(".include absent.spice\n" + (CASES / "pre_layout_extracted.spice").read_text())
    with pytest.raises(NetlistError, match="absent.spice is missing"):
        pre_layout.rewrite(source, tmp_path)


def test_subcircuit_without_end_fails(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text((CASES / "pre_layout_extracted.spice").read_text().replace(".ends pair\n", ""))
    with pytest.raises(NetlistError, match="no .ends"):
        pre_layout.rewrite(source, tmp_path)


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def test_bench_is_the_band_bench_at_2500_mhz_in_one_phase():
    overrides, listed = cases.BENCHES["band_pre_layout"]
    assert float(overrides["flo"]) == 2.5e9
    assert listed == [case for case in cases.BENCHES["band"][1] if case[0] == "on_090"]
    name, changes = listed[0]
    text = cases.case_deck(name, cases.DEFAULTS | overrides | changes, "header.spice", "cells.spice", 2, False)
    assert ".param flo = 2.5e9\n" in text
