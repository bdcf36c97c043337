# ------------------------------------------------------------------
# test_well.py    Pair n-well junction added to the extracted core
# ------------------------------------------------------------------

import pytest

from benches import cases, well

CASES = cases.ROOT / "tests" / "cases"

CORE = """* core, extracted by Magic
.subckt core VDD VSS rf_p rf_n xp xn
X3 xp rf_p tail tail sg13_lv_pmos w=10u l=0.13u pre_layout=0
X16 tail rf_n xn tail sg13_lv_pmos w=10u l=0.13u pre_layout=0
Cw10 tail xp 4.4e-15
.ends
.subckt buffer VDD VSS
X1 VDD a b VSS sg13_lv_nmos w=1u l=1u
.ends"""


def test_well_size_from_the_drawn_rectangle():
    width, length = well.well_size(CASES / "well_gm.mag.txt")
    assert width == pytest.approx(13.38)
    assert length == pytest.approx(16.665)


@pytest.mark.parametrize("name", ["well_two.mag.txt", "well_garbled.mag.txt", "no_such.mag.txt"])
def test_odd_or_missing_layout_fails(name):
    with pytest.raises(well.NetlistError):
        well.well_size(CASES / name)


def test_diode_sits_on_the_tail_before_the_core_ends():
    lines = well.rewrite_text(CORE, 13.38, 16.665).split("\n")
    index = lines.index("Xwell_pair tail VSS ddnwpsub w=13.38u l=16.66u")
    assert lines[index + 1] == ".ends"
    assert lines[index - 1].startswith("Cw10")
    assert sum(line.startswith("Xwell_pair") for line in lines) == 1


@pytest.mark.parametrize("text", [
    CORE.replace(".subckt core", ".subckt other"),
    CORE + "\n.subckt core VDD VSS\n.ends",
    CORE.replace("tail", "tl"),
    CORE.replace("VDD VSS rf_p", "VDD GND rf_p", 1),
    well.rewrite_text(CORE, 1, 1),
])
def test_unfit_netlist_fails(text):
    with pytest.raises(well.NetlistError):
        well.rewrite_text(text, 13.38, 16.665)


def test_rewrite_writes_a_copy(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(CORE)
    folder = tmp_path / "run"
    folder.mkdir()
    path, area = well.rewrite(source, folder, CASES / "well_gm.mag.txt")
    assert path == folder / "cells_well.spice"
    assert area == pytest.approx(13.38 * 16.665)
    assert "Xwell_pair" in path.read_text() and "Xwell_pair" not in source.read_text()
