# ------------------------------------------------------------------
# test_flow.py    Report parsing of the sequencer's flow script
# ------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from flow import run as flow
from flow.run import FlowError

CASES   = Path(__file__).resolve().parent / "cases"
TIMING  = CASES / "flow_timing.rpt"
DRC     = CASES / "flow_route_drc.rpt"
ROUTE   = CASES / "flow_route_metrics.json"
FINISH  = CASES / "flow_finish.rpt"
METRICS = CASES / "flow_report_metrics.json"


def edited(tmp_path, source, old, new, name="edited.rpt"):
    text = source.read_text()
    assert old in text, f"'{old}' is not in {source}"
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def swap_corners(text):
    return text.replace("slow", "corner_a").replace("fast", "slow").replace("corner_a", "fast")


# ------------------------------------------------------------------
# Timing report
# ------------------------------------------------------------------

def test_timing_known_answers():
    timing = flow.read_timing(TIMING)
    assert timing == {("setup", "slow"): pytest.approx(1.25, abs=1e-9),
                      ("hold", "slow"): pytest.approx(0.40, abs=1e-9),
                      ("setup", "fast"): pytest.approx(2.30, abs=1e-9),
                      ("hold", "fast"): pytest.approx(-0.042, abs=1e-9)}


def test_worst_corner_in_both_orders(tmp_path):
    timing = flow.read_timing(TIMING)
    assert flow.worst_slack(timing, "setup") == (pytest.approx(1.25), "slow")
    assert flow.worst_slack(timing, "hold") == (pytest.approx(-0.042), "fast")

    swapped = tmp_path / "swapped.rpt"
    swapped.write_text(swap_corners(TIMING.read_text()))
    timing = flow.read_timing(swapped)
    assert flow.worst_slack(timing, "setup") == (pytest.approx(1.25), "fast")
    assert flow.worst_slack(timing, "hold") == (pytest.approx(-0.042), "slow")


@pytest.mark.parametrize("first, second", [(0.3, 0.7), (0.7, 0.3)])
def test_worst_of_two_groups_in_both_orders(tmp_path, first, second):
    report = edited(tmp_path, TIMING, "clk                                     0.4000\n",
                    f"clk  {first:.4f}\nasynchronous  {second:.4f}\n")
    assert flow.read_timing(report)[("hold", "slow")] == pytest.approx(0.3)


@pytest.mark.parametrize("old, new", [
    ("### hold fast\n", ""),
    ("### end\n", ""),
    ("2.6000", "INF"),
    ("1.2500", "1.25ns"),
    ("clk                                     0.4000\n", "No paths found.\n"),
    ("clk                                     0.4000\n", ""),
    ("### check_setup\n", "### check_setup\nWarning: There are 2 unconstrained endpoints.\n"),
    ("Found 0 unannotated drivers.", "Found 3 unannotated drivers."),
    ("Found 0 partially unannotated drivers.\n", ""),
    ("### setup fast\n", "### setup slow\n"),
    ("### check_setup\n", "Timing report\n### check_setup\n"),
    ("### end\n", "### end\nclk 1.0\n"),
])
def test_garbled_timing_fails(tmp_path, old, new):
    with pytest.raises(FlowError):
        flow.read_timing(edited(tmp_path, TIMING, old, new))


def test_missing_timing_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.read_timing(tmp_path / "timing.rpt")


# ------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------

def test_violations_known_count():
    assert flow.read_violations(DRC, ROUTE) == 3


def test_clean_route_has_empty_report(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    metrics = edited(tmp_path, ROUTE, '"detailedroute__route__drc_errors": 3',
                     '"detailedroute__route__drc_errors": 0', "route.json")
    assert flow.read_violations(report, metrics) == 0


@pytest.mark.parametrize("old, new", [
    ('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 6'),
    ('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 0'),
    (',\n\t"detailedroute__route__drc_errors": 3', ''),
    ('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": "3"'),
    ('}', ''),
])
def test_route_metrics_disagreeing_or_garbled_fail(tmp_path, old, new):
    with pytest.raises(FlowError):
        flow.read_violations(DRC, edited(tmp_path, ROUTE, old, new, "route.json"))


def test_garbled_drc_report_fails(tmp_path):
    report = edited(tmp_path, DRC, "violation type: Short", "violation: Short")
    with pytest.raises(FlowError, match="unparsed"):
        flow.read_violations(report, ROUTE)


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.read_violations(tmp_path / "5_route_drc.rpt", ROUTE)
    with pytest.raises(FlowError, match="missing"):
        flow.read_violations(DRC, tmp_path / "5_2_route.json")


# ------------------------------------------------------------------
# Cells, area and power
# ------------------------------------------------------------------

def test_design_known_answers():
    design = flow.read_design(METRICS, FINISH)
    assert design["cells"] == 235
    assert design["core_area_um2"] == pytest.approx(9434.88)
    assert design["power_slow_mw"] == pytest.approx(0.150)
    assert design["power_fast_mw"] == pytest.approx(0.300)


def test_design_power_follows_its_corner(tmp_path):
    finish = tmp_path / "6_finish.rpt"
    finish.write_text(swap_corners(FINISH.read_text()))
    design = flow.read_design(METRICS, finish)
    assert design["power_slow_mw"] == pytest.approx(0.300)
    assert design["power_fast_mw"] == pytest.approx(0.150)


@pytest.mark.parametrize("old, new", [
    ("Corner: fast\n", ""),
    ("Corner: slow\n", "Corner: typical\n"),
    ("2.58e-04   4.20e-05   9.60e-08   3.00e-04", "2.58e-04   4.20e-05   9.60e-08   nan"),
])
def test_garbled_power_fails(tmp_path, old, new):
    with pytest.raises(FlowError):
        flow.read_design(METRICS, edited(tmp_path, FINISH, old, new))


def test_missing_design_metric_fails(tmp_path):
    metrics = edited(tmp_path, METRICS, '"finish__design__core__area"', '"finish__design__core__size"',
                     "report.json")
    with pytest.raises(FlowError, match="core__area"):
        flow.read_design(metrics, FINISH)
    with pytest.raises(FlowError, match="missing"):
        flow.read_design(METRICS, tmp_path / "6_finish.rpt")


# ------------------------------------------------------------------
# Cores, set-up and printed figures
# ------------------------------------------------------------------

def test_cores_capped(monkeypatch):
    available = len(os.sched_getaffinity(0))
    monkeypatch.setenv("FLOW_CORES", "1")
    assert flow.core_count() == 1
    monkeypatch.setenv("FLOW_CORES", "1000")
    assert flow.core_count() == available
    monkeypatch.delenv("FLOW_CORES")
    assert flow.core_count() == min(available, flow.CORES)
    monkeypatch.setenv("FLOW_CORES", "two")
    with pytest.raises(FlowError):
        flow.core_count()


def test_build_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.default_work() == tmp_path.resolve()
    monkeypatch.delenv("SIGNOFF_DIR")
    assert flow.default_work() == flow.ROOT / "build" / "flow"


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError, match="FLOW_HOME"):
        flow.flow_makefile()
    monkeypatch.setenv("FLOW_HOME", "/nonexistent/nokit")
    with pytest.raises(FlowError, match="missing"):
        flow.flow_makefile()


def test_printed_figures(tmp_path, monkeypatch, capsys):
    timing = flow.read_timing(TIMING)
    design = flow.read_design(METRICS, FINISH)
    monkeypatch.setattr(flow, "run", lambda work: (timing, 3, design))
    monkeypatch.setattr("sys.argv", ["run.py", "--work", str(tmp_path)])
    assert flow.main() == 0
    assert capsys.readouterr().out.splitlines() == ["setup_slack_ns = 1.2500", "hold_slack_ns = -0.0420",
                                                    "violations = 3"]
    assert "power_fast_mw = 0.3\n" in (tmp_path / "summary.txt").read_text()


def test_failure_prints_no_figures(tmp_path, monkeypatch, capsys):
    def broken(work):
        raise FlowError("the flow failed")
    monkeypatch.setattr(flow, "run", broken)
    monkeypatch.setattr("sys.argv", ["run.py", "--work", str(tmp_path)])
    assert flow.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "the flow failed" in output.err
