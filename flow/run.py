# ------------------------------------------------------------------
# run.py    Sequencer through the OpenROAD flow, with its figures
# ------------------------------------------------------------------

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import common  # noqa: E402

ROOT     = Path(__file__).resolve().parent.parent
FLOW     = ROOT / "flow"
CONFIG   = FLOW / "config.mk"
SDC      = FLOW / "constraint.sdc"
REPORT   = FLOW / "report.tcl"
DESIGN   = "bhanu_sequencer"
PLATFORM = "ihp-sg13g2"
CORNERS  = ("slow", "fast")
CHECKS   = ("setup", "hold")
CORES    = 2
LOG_TAIL = 30

VARIABLES = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")
SLACKS    = [f"{check} {corner}" for corner in CORNERS for check in CHECKS]
SECTIONS  = ["check_setup", "parasitics", *SLACKS, "end"]

SECTION       = re.compile(r"^### (.+)$")
SLACK_HEADER  = re.compile(r"^Group\s+Slack$")
SLACK_RULE    = re.compile(r"^-+$")
SLACK_ROW     = re.compile(r"^(\S+)\s+(\S+)$")
ANNOTATION    = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
VIOLATION     = re.compile(r"^violation type: \S")
VIOLATION_ARG = re.compile(r"^\s+(srcs:|bbox =)")
POWER_CORNER  = re.compile(r"^Corner: (\S+)$")
POWER_TOTAL   = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$")

DRC_METRIC   = "detailedroute__route__drc_errors"
CELLS_METRIC = "finish__design__instance__count__stdcell"
AREA_METRIC  = "finish__design__core__area"


class FlowError(Exception):
    pass


# ------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------

def number(text, where):
    return common.number(text, where, FlowError)


def read_sections(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: report is missing")
    sections = {}
    title = None
    with open(path) as stream:
        for line in stream:
            line = line.rstrip("\n")
            found = SECTION.match(line)
            if found:
                title = found.group(1)
                if title not in SECTIONS:
                    raise FlowError(f"{path}: unknown section '{title}'")
                if title in sections:
                    raise FlowError(f"{path}: section '{title}' appears twice")
                sections[title] = []
            elif title is None:
                if line.strip():
                    raise FlowError(f"{path}: unparsed line '{line}' ahead of the first section")
            else:
                sections[title].append(line)
    missing = [title for title in SECTIONS if title not in sections]
    if missing:
        raise FlowError(f"{path}: sections missing: {', '.join(missing)}")
    return sections


def read_slack(lines, where):
    slacks = []
    for line in lines:
        text = line.strip()
        if not text or SLACK_HEADER.match(text) or SLACK_RULE.match(text):
            continue
        found = SLACK_ROW.match(text)
        if not found:
            raise FlowError(f"{where}: unparsed line '{text}'")
        slacks.append(number(found.group(2), where))
    if not slacks:
        raise FlowError(f"{where}: no timed path")
    return min(slacks)


def read_timing(path):
    """Worst slack of each check at each corner, keyed (check, corner)."""
    sections = read_sections(path)

    problems = [line.strip() for line in sections["check_setup"] if line.strip()]
    if problems:
        raise FlowError(f"{path}: check_setup: {'; '.join(problems[:4])}")

    counts = {}
    for line in sections["parasitics"]:
        text = line.strip()
        if not text:
            continue
        found = ANNOTATION.match(text)
        if not found:
            raise FlowError(f"{path}: parasitics: unparsed line '{text}'")
        counts[found.group(2)] = int(found.group(1))
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise FlowError(f"{path}: parasitics: annotation counts missing")
    if any(counts.values()):
        raise FlowError(f"{path}: parasitics: {counts['unannotated']} unannotated and "
                        f"{counts['partially unannotated']} partially unannotated drivers")

    if any(line.strip() for line in sections["end"]):
        raise FlowError(f"{path}: unparsed lines after the end")

    return {(check, corner): read_slack(sections[f"{check} {corner}"], f"{path}: {check} {corner}")
            for corner in CORNERS for check in CHECKS}


def worst_slack(timing, check):
    """Smallest slack of one check over the corners, with its corner."""
    corner = min(CORNERS, key=lambda name: timing[(check, name)])
    return timing[(check, corner)], corner


def read_metrics(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: metrics are missing")
    try:
        with open(path) as stream:
            return json.load(stream)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None


def read_violations(report, metrics):
    """Detailed-routing violations in the DRC report, checked against the metrics."""
    if not os.path.isfile(report):
        raise FlowError(f"{report}: DRC report is missing")
    count = 0
    with open(report) as stream:
        for line in stream:
            line = line.rstrip("\n")
            if VIOLATION.match(line):
                count += 1
            elif line.strip() and not VIOLATION_ARG.match(line):
                raise FlowError(f"{report}: unparsed line '{line}'")

    recorded = read_metrics(metrics).get(DRC_METRIC)
    if not isinstance(recorded, int) or isinstance(recorded, bool):
        raise FlowError(f"{metrics}: {DRC_METRIC} is missing or not a count")
    if recorded != count:
        raise FlowError(f"{report} holds {count} violations, {metrics} records {recorded}")
    return count


def read_design(metrics, finish_report):
    """Cell count, core area and total power at each corner from the final reports."""
    values = read_metrics(metrics)
    design = {}
    for name, key in (("cells", CELLS_METRIC), ("core_area_um2", AREA_METRIC)):
        if key not in values:
            raise FlowError(f"{metrics}: {key} is missing")
        design[name] = number(str(values[key]), f"{metrics}: {key}")

    if not os.path.isfile(finish_report):
        raise FlowError(f"{finish_report}: report is missing")
    corner = None
    power = {}
    with open(finish_report) as stream:
        for line in stream:
            text = line.strip()
            found = POWER_CORNER.match(text)
            if found:
                corner = found.group(1)
                continue
            found = POWER_TOTAL.match(text)
            if found and corner is not None:
                if corner in power:
                    raise FlowError(f"{finish_report}: two power totals at corner {corner}")
                power[corner] = number(found.group(4), f"{finish_report}: power at {corner}")
                corner = None
    for name in CORNERS:
        if name not in power:
            raise FlowError(f"{finish_report}: no power total at corner {name}")
        design[f"power_{name}_mw"] = power[name] * 1e3
    return design


# ------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------

def require(program):
    path = shutil.which(program)
    if path is None:
        raise FlowError(f"{program} is not installed")
    return path


def flow_makefile():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set, so the OpenROAD flow scripts cannot be found")
    makefile = Path(home) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"{makefile} is missing")
    return makefile


def make_command(work, *targets):
    return [require("make"), "-f", str(flow_makefile()), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", *targets]


def run_logged(command, log, environment, step):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment, cwd=ROOT)
    if result.returncode != 0:
        with open(log) as stream:
            tail = stream.readlines()[-LOG_TAIL:]
        sys.stderr.writelines(tail)
        raise FlowError(f"{step} failed with exit code {result.returncode}, see {log}")


def flow_variables(work, environment):
    result = subprocess.run(make_command(work, *[f"print-{name}" for name in VARIABLES]),
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"the flow's variables cannot be read: {result.stderr.strip()}")
    variables = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in VARIABLES:
            variables[name] = value.strip()
    missing = [name for name in VARIABLES if not variables.get(name)]
    if missing:
        raise FlowError(f"the flow leaves {', '.join(missing)} empty")
    return variables


def core_count():
    limit = os.environ.get("FLOW_CORES", str(CORES))
    if not limit.isdigit() or int(limit) < 1:
        raise FlowError(f"FLOW_CORES is '{limit}', not a count of cores")
    return min(len(os.sched_getaffinity(0)), int(limit))


def default_work():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "flow"


def run(work):
    require("openroad")
    require("yosys")
    work.mkdir(parents=True, exist_ok=True)

    # Earlier outputs are removed, because make would keep them after a change
    # to config.mk, the Tcl hooks or the included coefficient table, none of
    # which the flow's rules list as inputs.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    for name in ("timing.rpt", "summary.txt"):
        (work / name).unlink(missing_ok=True)

    cores = core_count()

    # Yosys's ABC hangs with a long TMPDIR, so the flow gets a short one.
    scratch = tempfile.mkdtemp(prefix="bhanu_flow_", dir="/tmp")
    environment = dict(os.environ, NUM_CORES=str(cores), TMPDIR=scratch)
    try:
        run_logged(make_command(work, "finish"), work / "flow.log", environment, "the flow")
        variables = flow_variables(work, environment)

        timing_report = work / "timing.rpt"
        environment.update(variables, BHANU_SDC=str(SDC), BHANU_TIMING_REPORT=str(timing_report))
        command = [require("openroad"), "-no_init", "-no_splash", "-threads", "1", "-exit", str(REPORT)]
        run_logged(command, work / "report.log", environment, "the timing report")
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    reports = Path(variables["REPORTS_DIR"])
    logs = Path(variables["LOG_DIR"])
    timing = read_timing(timing_report)
    violations = read_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
    design = read_design(logs / "6_report.json", reports / "6_finish.rpt")
    return timing, violations, design


def main():
    parser = argparse.ArgumentParser(description="Route the window sequencer and print its slack and violations.")
    parser.add_argument("--work", type=Path, default=None,
                        help="build folder (default: $SIGNOFF_DIR, else build/flow)")
    arguments = parser.parse_args()
    work = (arguments.work or default_work()).resolve()

    try:
        timing, violations, design = run(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    with open(work / "summary.txt", "w") as stream:
        for corner in CORNERS:
            for check in CHECKS:
                stream.write(f"{check}_slack_{corner}_ns = {timing[(check, corner)]:.4f}\n")
        for name, value in design.items():
            stream.write(f"{name} = {value:g}\n")

    setup, _ = worst_slack(timing, "setup")
    hold, _ = worst_slack(timing, "hold")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
