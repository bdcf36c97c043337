# ------------------------------------------------------------------
# test_supply_lo.py    Transistor cases 2 MHz under the LO
# ------------------------------------------------------------------

import numpy as np
import pytest

from benches import cases, measure
from benches.measure import MeasurementError
from test_measure import figures, run_measure, signal_record, write_record

QUIET = -0.7e-3
SPLIT = (0.1812, 0.1825)


def split_record(hold, split=SPLIT):
    record = signal_record(holds=((hold, 0.0),))
    record["pair_p"] = np.full_like(record["time"], split[0])
    record["pair_n"] = np.full_like(record["time"], split[1])
    # the fold nodes move once the LO switches, after the operating point
    record["pair_p"][1:] += 0.05
    return record


def write_supply_lo(folder, steps=(0.3e-3, -0.4e-3), names=None):
    names = names or measure.supply_lo_names()
    holds = dict(zip(measure.supply_lo_names(), (QUIET, QUIET + steps[0], QUIET + steps[1])))
    for name in names:
        write_record(folder / name, split_record(holds[name]))


# ------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------

def test_names_are_those_of_the_ripple_cases():
    assert measure.supply_lo_names() == ["quiet.dat", "ripple_2398mhz_000.dat", "ripple_2398mhz_090.dat"]


@pytest.mark.parametrize("steps", [(0.3e-3, -0.4e-3), (-0.4e-3, 0.3e-3)])
def test_supply_lo_bench(tmp_path, steps):
    write_supply_lo(tmp_path, steps)
    result = run_measure("supply_lo", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["offset_mv", "psr_lo_mv", "pair_split_mv", "start_mv"]
    assert values["offset_mv"] == pytest.approx(-0.7, abs=1e-4)
    assert values["psr_lo_mv"] == pytest.approx(0.5, abs=1e-4)
    assert values["pair_split_mv"] == pytest.approx(-1.3, abs=1e-6)
    assert values["start_mv"] == pytest.approx(3.0, abs=1e-6)


def test_split_is_read_at_the_operating_point():
    record = split_record(0.0, split=(0.2, 0.19))
    assert measure.start_split(record) == pytest.approx(0.01, abs=1e-12)
    record["time"] = record["time"] + 1e-12
    with pytest.raises(MeasurementError, match="operating point"):
        measure.start_split(record)


@pytest.mark.parametrize("missing", measure.supply_lo_names())
def test_supply_lo_bench_without_a_case_exits_non_zero(tmp_path, missing):
    write_supply_lo(tmp_path, names=[name for name in measure.supply_lo_names() if name != missing])
    result = run_measure("supply_lo", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert missing in result.stderr


def test_supply_lo_bench_without_the_split_exits_non_zero(tmp_path):
    write_supply_lo(tmp_path)
    write_record(tmp_path / "quiet.dat", signal_record(holds=((QUIET, 0.0),)))
    result = run_measure("supply_lo", tmp_path)
    assert result.returncode != 0
    assert "pair_p" in result.stderr


# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------

def test_cases_are_the_zero_bench_at_the_ripple_under_the_lo():
    overrides, listed = cases.BENCHES["supply_lo"]
    assert [f"{name}.dat" for name, _ in listed] == measure.supply_lo_names()
    assert overrides["flo"] == "2.4e+09"
    for name, changes in listed:
        values = cases.DEFAULTS | overrides | changes
        assert values["kstep"] == "1.5"
        assert values["arf"] == "0"
        if name != "quiet":
            assert float(values["fripple"]) == 2.398e9
            assert values["aripple"] == "0.03"
    assert [changes.get("pripple") for _, changes in listed] == [None, "0", "90"]


def test_cases_write_the_fold_nodes():
    assert tuple(cases.PAIR_SPLIT) == measure.SPLIT_COLUMNS[1:]
    text = cases.case_deck("quiet", cases.DEFAULTS, "header.spice", "cells.spice", 2, False, cases.PAIR_SPLIT)
    assert "\nlet pair_p = v(xdut.xcore.xp)\n" in text
    assert "\nlet pair_n = v(xdut.xcore.xn)\n" in text
    assert "wrdata quiet.dat vif vload rstn clk below_p below_n vsupply isupply pair_p pair_n\n" in text
