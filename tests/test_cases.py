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


WHOLE_TABLE = "".join(f"    5'd{index} : coefficient = 5'd{7 if index == 0 else 9} ;\n" for index in range(32))


def test_first_code(tmp_path):
    table = tmp_path / "table.svh"
    table.write_text(WHOLE_TABLE.replace("5'd7 ;", "5'd7 ;  // target"))
    assert cases.first_code(table) == 7


@pytest.mark.parametrize("text", ["", "    5'd1 : coefficient = 5'd9 ;\n", WHOLE_TABLE.split("\n", 1)[1],
                                  WHOLE_TABLE + "    5'd3 : coefficient = 5'd9 ;\n"])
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


# ------------------------------------------------------------------
# Bandwidth modes
# ------------------------------------------------------------------

@pytest.mark.parametrize("sel, clock, pins", [(0, 128e6, ("0", "0")), (1, 64e6, ("{vdd}", "0")),
                                              (2, 128e6 / 3, ("0", "{vdd}")), (3, 32e6, ("{vdd}", "{vdd}"))])
def test_mode_case_clock_and_pins(sel, clock, pins):
    name, values = cases.mode_case(sel)
    assert name == f"sel{sel}"
    assert 32 * float(values["bw"]) == pytest.approx(clock, rel=1e-9)
    assert (values["sel0"], values["sel1"]) == pins
    assert cases.selection(values) == sel
    assert values["prf"] == "45"
    assert float(values["arf"]) == pytest.approx(0.0632456, rel=1e-5)


@pytest.mark.parametrize("sel, enables", [(0, ["{vdd}"] * 3), (2, ["0", "0", "{vdd}"]), (3, ["0"] * 3)])
def test_mode_deck_starts_with_its_own_loads(sel, enables):
    name, changes = cases.mode_case(sel)
    text = cases.case_deck(name, cases.DEFAULTS | changes, "header.spice", "cells.spice", 2, False)
    levels = conditions(text)
    assert [levels[f"en{bank}"] for bank in (1, 2, 3)] == enables
    assert re.search(rf"^\.param bw = {re.escape(changes['bw'])}$", text, re.M)


@pytest.mark.parametrize("level", ["1.2", "vdd", ""])
def test_selection_refuses_other_levels(level):
    with pytest.raises(CaseError):
        cases.selection({"sel0": level, "sel1": "0"})


def test_mode_cases_follow_bhanu_sels(monkeypatch):
    monkeypatch.delenv("BHANU_SELS", raising=False)
    assert [name for name, _ in cases.mode_cases()] == ["sel0", "sel1", "sel2", "sel3"]
    monkeypatch.setenv("BHANU_SELS", "3,0")
    assert [name for name, _ in cases.mode_cases()] == ["sel0", "sel3"]
    monkeypatch.setenv("BHANU_SELS", "0,three")
    with pytest.raises(measure.MeasurementError):
        cases.mode_cases()


def test_mode_and_crossing_names_are_those_the_measurements_read(monkeypatch):
    monkeypatch.delenv("BHANU_SELS", raising=False)
    assert {f"{name}.dat" for name, _ in cases.mode_cases()} == {measure.mode_name(sel) for sel in measure.SELS}
    names = {f"{name}.dat" for name, _ in cases.BENCHES["crossing"][1]}
    assert names == ({measure.crossing_name(lo) for lo in measure.CROSSING_LOS} | {"quiet.dat"}
                     | set(measure.CROSSING_RIPPLES))


def test_crossing_cases_set_their_own_lo():
    changes = dict(cases.BENCHES["crossing"][1])
    assert float(changes["on_50mhz"]["flo"]) == 5e7
    assert float(changes["on_2500mhz"]["flo"]) == 2.5e9
    assert changes["on_2500mhz"]["prf"] == "45"
    assert float(changes["quiet"]["flo"]) == 2.4e9
    assert "arf" not in changes["quiet"]


def test_crossing_ripple_cases_are_those_of_the_zero_bench_at_the_quiet_step():
    crossing = dict(cases.BENCHES["crossing"][1])
    zero_base, zero_cases = cases.BENCHES["zero"]
    for name, changes in zero_cases:
        if name == "quiet":
            continue
        expected = {key: value for key, value in (zero_base | changes).items() if key != "kstep"}
        assert crossing[name] == expected
        assert "kstep" not in crossing[name] and "kstep" not in crossing["quiet"]
    assert crossing["ripple_000"]["pripple"] == "0" and crossing["ripple_090"]["pripple"] == "90"
    assert float(crossing["ripple_090"]["aripple"]) == 0.03


def test_crossing_decks_write_the_pair_margins():
    assert set(cases.PROBES) == {"crossing"}
    assert tuple(cases.PAIR_MARGINS) == measure.PAIR_COLUMNS
    text = cases.case_deck("quiet", cases.DEFAULTS, "header.spice", "cells.spice", 2, False, cases.PAIR_MARGINS)
    for column, device in (("margin_m1", "xm1"), ("margin_m2", "xm2")):
        vector = f"@n.xdut.xcore.xpair.{device}.nsg13_lv_pmos[vsat]"
        save = re.search(r"^save .*$", text, re.M).group(0)
        assert vector in save.split()
        assert f"\nlet {column} = {vector}\n" in text
        assert re.search(rf"^linearize .* {column}\b", text, re.M)
        assert re.search(rf"^wrdata quiet\.dat .* {column}\b", text, re.M)


def test_a_missing_device_vector_fails_the_case(tmp_path):
    """An extracted core renumbers the pair, so ngspice finds no vector and writes no record."""
    vector = cases.PAIR_MARGINS["margin_m1"]
    (tmp_path / "quiet.log").write_text(
        f"Warning from checkvalid: vector {vector} is not available or has zero length.\n"
        f'Error: RHS "{vector}" invalid\nError: no such vector margin_m1\nngspice-45 done\n')
    assert cases.failure(tmp_path, "quiet", 0).startswith("Error: RHS")


def test_decks_of_other_benches_save_no_device():
    text = cases.case_deck("on_045", dict(cases.DEFAULTS), "header.spice", "cells.spice", 2, False)
    assert "@" not in text
    assert "margin_m1" not in text


@pytest.mark.parametrize("lo, bound", [(2.5e9, 20e-12), (2.4e9, 20e-12), (1e9, 20e-12), (5e8, 40e-12),
                                       (2.5e8, 80e-12), (2e8, 100e-12), (5e7, 100e-12)])
def test_step_bound_follows_the_lo(lo, bound):
    text = cases.case_deck("on_045", dict(cases.DEFAULTS), "header.spice", "cells.spice", 2, False)
    expression = re.search(r"^\.param tmax = \{1\*kstep\*(.*)\}$", text, re.M).group(1)
    expression = expression.replace("20p", "20e-12").replace("100p", "100e-12").replace("flo", repr(lo))
    assert eval(expression, {"max": max, "min": min}) == pytest.approx(bound, rel=1e-9)


@pytest.mark.parametrize("convergence, step, reltol", [(False, "1", "0.002"), (True, "0.5", "0.001")])
def test_deck_keeps_the_truncation_tolerance(convergence, step, reltol):
    """ngspice cuts trtol to 1 in a deck with XSPICE devices unless xtrtol is set."""
    text = cases.case_deck("on_045", dict(cases.DEFAULTS), "header.spice", "cells.spice", 2, convergence)
    assert "\nset xtrtol=7\n" in text
    assert f"reltol={reltol}\n" in text
    assert f".param tmax = {{{step}*kstep*max(20p" in text


def test_only_the_zero_bench_and_its_near_lo_cases_widen_their_step_bound():
    bounds = {bench: (cases.DEFAULTS | overrides)["kstep"] for bench, (overrides, _) in cases.BENCHES.items()}
    assert bounds.pop("zero") == "1.5"
    assert bounds.pop("supply_lo") == "1.5"
    assert set(bounds.values()) == {"1"}


# ------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------

def bench_deck(bench, name, changes):
    overrides, _ = cases.BENCHES[bench]
    return cases.case_deck(name, cases.DEFAULTS | overrides | changes, "header.spice", "cells.spice", 2, False)


def test_ripple_cases_are_those_the_measurements_read(monkeypatch):
    monkeypatch.delenv("BHANU_RIPPLES", raising=False)
    names = [f"{name}.dat" for name, _ in cases.ripple_cases()]
    assert names[0] == "quiet.dat"
    assert names[1:] == [measure.ripple_name(frequency, phase) for frequency in measure.RIPPLE_FREQUENCIES
                         for phase in ("000", "090")]


def test_ripple_cases_follow_bhanu_ripples(monkeypatch):
    monkeypatch.setenv("BHANU_RIPPLES", "2.4e9,1e6")
    assert [name for name, _ in cases.ripple_cases()] == ["quiet", "ripple_1mhz_000", "ripple_1mhz_090",
                                                          "ripple_2400mhz_000", "ripple_2400mhz_090"]
    monkeypatch.setenv("BHANU_RIPPLES", "1e6,1e6")
    with pytest.raises(measure.MeasurementError):
        cases.ripple_cases()


@pytest.mark.parametrize("frequency, kstep", [(1e6, "1.5"), (1e9, "1.5"), (2e9, "1"), (2.4e9, "1")])
def test_ripple_case_values(frequency, kstep):
    name, values = cases.ripple_case(frequency, "090")
    assert name == measure.ripple_name(frequency, "090").removesuffix(".dat")
    assert float(values["fripple"]) == frequency
    assert values["pripple"] == "90"
    assert values["aripple"] == "0.03"
    assert values["kstep"] == kstep


def test_ripple_bench_runs_at_the_tone_lo():
    assert cases.BENCHES["ripple"][0] == {"flo": "2.4e+09"}


def test_ripple_quiet_deck_is_that_of_the_zero_bench():
    assert bench_deck("ripple", "quiet", dict(cases.ripple_cases())["quiet"]) == bench_deck("zero", "quiet", {})


def test_ripple_frequency_follows_the_stimulus():
    """The stimulus default is read as the last .param, and a case's own value comes after it."""
    stimulus = (cases.ROOT / "benches" / "stimulus.spice").read_text()
    assert re.search(r"^\.param fripple = 50meg$", stimulus, re.M)
    assert re.search(r"^vdd .* sin\(\{vdd\} \{aripple\} \{fripple\} 0 0 \{pripple\}\)$", stimulus, re.M)

    name, changes = cases.ripple_case(2.39e9, "000")
    text = bench_deck("ripple", name, changes)
    params = re.findall(r"^\.param (\w+)", text, re.M)
    assert params[-1] == "fripple"
    assert params.count("fripple") == 1
    assert text.index(".param fripple = 2.39e+09\n") > text.index(".include stimulus.spice\n")


def test_decks_without_a_ripple_frequency_leave_it_to_the_stimulus(monkeypatch):
    monkeypatch.delenv("BHANU_SELS", raising=False)
    for bench, (_, listed) in cases.BENCHES.items():
        if bench in ("ripple", "lo", "supply_lo"):
            continue
        for name, changes in listed() if callable(listed) else listed:
            text = bench_deck(bench, name, changes)
            assert "fripple" not in text
            assert ".include stimulus.spice\n* A deck with XSPICE" in text


def test_lo_cases_set_their_own_lo(monkeypatch):
    monkeypatch.delenv("BHANU_LOS", raising=False)
    listed = cases.lo_cases()
    assert [name for name, _ in listed] == [f"{measure.lo_prefix(lo)}_{phase}" for lo in measure.SWEEP_LOS
                                            for phase in measure.PHASES]
    changes = dict(listed)
    assert float(changes["on_250mhz_135"]["flo"]) == 2.5e8
    assert float(changes["on_2500mhz_000"]["flo"]) == 2.5e9
    assert changes["on_1500mhz_045"]["prf"] == "45"
    assert changes["on_1500mhz_045"]["frf"] == "{flo}"
    assert float(changes["on_50mhz_090"]["arf"]) == pytest.approx(0.0632456, rel=1e-5)
    assert cases.BENCHES["lo"][0] == {}


def test_lo_cases_follow_bhanu_los(monkeypatch):
    monkeypatch.setenv("BHANU_LOS", "5e7")
    assert [name for name, _ in cases.lo_cases()] == ["on_50mhz_000", "on_50mhz_045", "on_50mhz_090", "on_50mhz_135"]
    monkeypatch.setenv("BHANU_LOS", "50meg")
    with pytest.raises(measure.MeasurementError):
        cases.lo_cases()
