# ------------------------------------------------------------------
# test_cases.py    Tests of the bench cases and their start state
# ------------------------------------------------------------------

import re

import pytest

from benches import cases, measure
from benches.cases import CaseError


def conditions(text):
    return dict(re.findall(r"v\(xdut\.(\w+)\)=(\{vdd\}|0)", text))


def test_reset_state_holds_table_zero():
    levels = conditions(cases.reset_state(code=2, sel=0))
    assert [levels[f"on{unit}"] for unit in range(4)] == ["{vdd}", "{vdd}", "0", "0"]
    assert all(levels[f"on{unit}"] == "0" for unit in range(2, 31))
    assert levels["rst_g"] == "0"
    assert levels["hold_n"] == "{vdd}"
    assert levels["out_p"] == levels["out_n"] == "{vdd}"
    assert len(levels) == 31 + 3 + 2 + 2


@pytest.mark.parametrize("sel, enables", [(0, ["{vdd}"] * 3), (1, ["0", "{vdd}", "{vdd}"]),
                                          (2, ["0", "0", "{vdd}"]), (3, ["0"] * 3)])
def test_reset_state_enables_follow_sel(sel, enables):
    levels = conditions(cases.reset_state(code=5, sel=sel))
    assert [levels[f"en{bank}"] for bank in (1, 2, 3)] == enables


def test_reset_state_lines_are_short():
    assert all(len(line) < 200 for line in cases.reset_state(code=31, sel=3).splitlines())


def test_first_code(tmp_path):
    table = tmp_path / "table.svh"
    table.write_text("    5'd0 : coefficient = 5'd7 ;  // target\n    5'd1 : coefficient = 5'd9 ;\n")
    assert cases.first_code(table) == 7


@pytest.mark.parametrize("text", ["", "    5'd1 : coefficient = 5'd9 ;\n"])
def test_first_code_without_entry_fails(tmp_path, text):
    table = tmp_path / "table.svh"
    table.write_text(text)
    with pytest.raises(CaseError):
        cases.first_code(table)


def test_first_code_without_file_fails(tmp_path):
    with pytest.raises(CaseError):
        cases.first_code(tmp_path / "table.svh")


def test_amplitude_of_a_tone():
    assert float(cases.amplitude(-20)) == pytest.approx(0.0632456, rel=1e-5)


def test_case_names_are_those_the_measurements_read():
    def names(bench):
        return {f"{name}.dat" for name, _ in cases.BENCHES[bench][1]}

    assert names("band") == set(measure.phase_names("on"))
    assert names("tone") == set(measure.phase_names("on") + measure.phase_names("off"))
    assert names("zero") == {"quiet.dat", "ripple_000.dat", "ripple_090.dat"}
    assert names("frame") == {"frame.dat"}
    assert names("p1db") == {measure.p1db_name(dbm) for dbm in measure.P1DB_FIRST}


def test_off_tone_sits_10_mhz_above_the_lo():
    changes = dict(cases.BENCHES["tone"][1])
    assert changes["off_045"]["frf"] == "{flo + 1e+07}"
    assert changes["on_045"]["frf"] == "{flo}"
    assert changes["on_045"]["prf"] == "45"
