#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# placement.py   common-centroid check of the drawn core leaves
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import common  # noqa: E402

# The drawing snaps to a 5 nm grid and centres each row by halving its width,
# so a mirrored unit can sit one grid step off. 0.01 um allows two steps and
# is 1/50 of the smallest finger pitch (0.51 um at l = 0.13 um), so a unit
# moved or swapped by one place is far outside it.
TOLERANCE_UM = 0.01

MAGICRC         = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
MAGIC_TIMEOUT_S = 300
MODELS          = {"sg13_lv_nmos", "sg13_lv_pmos"}
FLAT_SUFFIX     = "_flat"

TOKEN = re.compile(r'"([^"]*)"|(\S+)')


class PlacementError(Exception):
    pass


@dataclass(frozen=True)
class Member:
    name: str
    gate: str
    channel: tuple
    image: str = ""


@dataclass(frozen=True)
class Group:
    name: str
    cell: str
    members: tuple


@dataclass(frozen=True)
class Finger:
    model: str
    x: float
    y: float
    length: float
    width: float
    gate: str
    channel: tuple
    where: str


@dataclass
class Verdict:
    group: str
    cell: str
    counts: tuple
    centroid_um: float
    mirror_um: float
    dummies: tuple
    dummy_um: float
    reasons: list

    @property
    def passed(self):
        return not self.reasons


# ----------------------------------------------------------------------------
# Matched groups of the leaves
# ----------------------------------------------------------------------------

# A member is found by its gate and its two channel nets, in either order.
# A member with an image is the mirror image of that member, not of itself.
GROUPS = (
    Group("tail_mirror", "tail_mirror", (Member("MD", "in", ("VDD", "in")),
                                         Member("MT", "g", ("VDD", "tail")),
                                         Member("MF", "g", ("VDD", "feed")))),
    Group("gm_pair", "gm", (Member("M1", "rf_p", ("tail", "xp")),
                            Member("M2", "rf_n", ("tail", "xn")))),
    Group("fold_series", "fold", (Member("MCP", "hold_n", ("xp", "sp")),
                                   Member("MCN", "hold_n", ("xn", "sn")))),
    Group("fold_window", "fold", (Member("MWD", "feed", ("VSS", "feed")),
                                  Member("MWP", "feed", ("VSS", "sp")),
                                  Member("MWN", "feed", ("VSS", "sn")))),
    Group("fold_fixed", "fold", (Member("MQP", "vbn", ("VSS", "sp")),
                                 Member("MQN", "vbn", ("VSS", "sn")))),
    Group("quad_xp", "quad", (Member("M1", "lo_p", ("out_p", "xp")),
                              Member("M2", "lo_n", ("out_n", "xp")))),
    Group("quad_xn", "quad", (Member("M3", "lo_n", ("out_p", "xn")),
                              Member("M4", "lo_p", ("out_n", "xn")))),
    Group("reset", "reset", (Member("MP", "rst_g", ("VDD", "out_p"), "MN"),
                             Member("MN", "rst_g", ("VDD", "out_n"), "MP"),
                             Member("MX", "rst_g", ("out_p", "out_n")))),
)

# Devices of a checked leaf that match nothing by design
SINGLES = {
    "tail_mirror": (Member("MO", "hold_n", ("VDD", "g")),),
}

# The fold's sink nodes carry no label, so each is named by the switch that
# joins it to a labelled net: sp is the hold_n switch's other side from xp.
DERIVED = {
    "fold": {"sp": ("hold_n", "xp"), "sn": ("hold_n", "xn")},
}


# ----------------------------------------------------------------------------
# Extraction reader
# ----------------------------------------------------------------------------

def number(text, where):
    return common.number(text, where, PlacementError)


def split_device(line, where):
    """Model, gate corner, parameters and net names of a Magic device line."""
    tokens = [(quoted, True) if quoted else (bare, False) for quoted, bare in TOKEN.findall(line)]
    if len(tokens) < 7 or tokens[1][0] != "msubckt":
        raise PlacementError(f"{where}: unknown device line")
    model = tokens[2][0]
    corner = [number(text, where) for text, _ in tokens[3:7]]

    parameters = {}
    index = 7
    while index < len(tokens) and not tokens[index][1] and "=" in tokens[index][0]:
        key, _, value = tokens[index][0].partition("=")
        parameters[key] = number(value, where)
        index += 1

    # substrate, then the gate and two terminals, each with a length and an
    # attribute field
    rest = tokens[index:]
    if len(rest) != 10:
        raise PlacementError(f"{where}: expected a substrate, a gate and two terminals")
    names = []
    for offset in (0, 1, 4, 7):
        text, quoted = rest[offset]
        if not quoted or not text:
            raise PlacementError(f"{where}: '{text}' is not a quoted net name")
        names.append(text)
    for offset in (2, 5, 8):
        number(rest[offset][0], where)
    return model, corner, parameters, names


def read_extraction(path):
    """Every finger of a flat .ext file, with its gate centre in um."""
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path}: no such file")
    unit_um = None
    raw = []
    for count, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{count}"
        words = line.split()
        if not words:
            continue
        if words[0] == "scale":
            if len(words) != 4:
                raise PlacementError(f"{where}: scale line needs three values")
            unit_um = number(words[3], where) / 100.0
            if unit_um <= 0:
                raise PlacementError(f"{where}: scale must be positive")
        elif words[0] == "use":
            raise PlacementError(f"{where}: holds a subcell, so it is not flat")
        elif words[0] == "device":
            raw.append((where, split_device(line, where)))
        elif words[0] == "fet":
            raise PlacementError(f"{where}: unknown device line")
    if unit_um is None:
        raise PlacementError(f"{path}: no scale line")

    fingers = []
    for where, (model, corner, parameters, names) in raw:
        if model not in MODELS:
            raise PlacementError(f"{where}: unknown device {model}")
        if "l" not in parameters or "w" not in parameters:
            raise PlacementError(f"{where}: device has no l or w")
        length = parameters["l"] * unit_um
        width = parameters["w"] * unit_um
        if length <= 0 or width <= 0:
            raise PlacementError(f"{where}: device has no area")

        # Magic gives the gate's lower-left corner. Every row draws its
        # gates upright, so the channel length runs along x.
        x = corner[0] * unit_um + length / 2.0
        y = corner[1] * unit_um + width / 2.0
        fingers.append(Finger(model, x, y, length, width, names[1], (names[2], names[3]), where))
    return fingers


# ----------------------------------------------------------------------------
# Grouping
# ----------------------------------------------------------------------------

def is_dummy(finger):
    return finger.channel[0] == finger.channel[1] == finger.gate


def derived_nets(fingers, rules):
    """Name unlabelled nets by the device that joins them to a labelled one."""
    names = {}
    for alias, (gate, labelled) in rules.items():
        found = {other for finger in fingers if finger.gate == gate and labelled in finger.channel
                 for other in finger.channel if other != labelled}
        if len(found) != 1:
            raise PlacementError(f"net {alias}: {len(found)} nets found beside {labelled} "
                                 f"through gate {gate}, expected one")
        names[found.pop()] = alias
    return names


def sort_fingers(cell, fingers, groups, singles=(), rules=None):
    """Fingers of each group's members, keyed by group and member name."""
    aliases = derived_nets(fingers, rules or {})
    keys = {}
    for group in groups:
        for member in group.members:
            keys[(member.gate, frozenset(member.channel))] = (group.name, member.name)
    for member in singles:
        keys[(member.gate, frozenset(member.channel))] = None

    sorted_fingers = {(group.name, member.name): [] for group in groups for member in group.members}
    for finger in fingers:
        if is_dummy(finger):
            continue
        gate = aliases.get(finger.gate, finger.gate)
        channel = frozenset(aliases.get(net, net) for net in finger.channel)
        if (gate, channel) not in keys:
            raise PlacementError(f"{finger.where}: {cell}: device with gate {gate} on "
                                 f"{'/'.join(sorted(channel))} is in no group")
        key = keys[(gate, channel)]
        if key is not None:
            sorted_fingers[key].append(finger)
    return sorted_fingers


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def centroid(fingers):
    total = sum(finger.width for finger in fingers)
    return (sum(finger.x * finger.width for finger in fingers) / total,
            sum(finger.y * finger.width for finger in fingers) / total)


def mirror_error(fingers, axis, images=None):
    """Worst distance from a reflected finger to the nearest unused finger of
    its image, which is the member itself unless images are given."""
    free = list(fingers if images is None else images)
    if len(free) != len(fingers):
        return math.inf
    worst = 0.0
    for finger in sorted(fingers, key=lambda item: (item.y, item.x)):
        x = 2.0 * axis - finger.x
        nearest = min(free, key=lambda other: max(abs(other.x - x), abs(other.y - finger.y)))
        worst = max(worst, abs(nearest.x - x), abs(nearest.y - finger.y))
        free.remove(nearest)
    return worst


def row_ends(grouped, fingers, tolerance=TOLERANCE_UM):
    """Dummies at each end of the row that holds the grouped fingers, and how
    far the two end dummies lie from mirror images about the row's axis.

    The row is every finger of the cell on the group's centre line, and its
    axis is the centroid of the row's devices other than dummies. In a row
    of one group that is the group's own axis. The quad's row holds both
    halves, so its dummies are judged about the centre of the two."""
    heights = [finger.y for finger in grouped]
    if max(heights) - min(heights) > tolerance:
        return (), math.nan, ["not on one row"]
    height = sum(heights) / len(heights)
    row = sorted((finger for finger in fingers if abs(finger.y - height) <= tolerance),
                 key=lambda finger: finger.x)
    axis = centroid([finger for finger in row if not is_dummy(finger)])[0]

    flags = [is_dummy(finger) for finger in row]
    left = flags.index(False)
    right = flags[::-1].index(False)
    inside = sum(flags) - left - right

    reasons = []
    for side, count in (("left", left), ("right", right)):
        if count == 0:
            reasons.append(f"no dummy at the {side} end")
        elif count > 1:
            reasons.append(f"{count} dummies at the {side} end")
    if inside:
        reasons.append(f"{inside} {'dummy' if inside == 1 else 'dummies'} inside the row")

    error = math.nan
    if left and right:
        error = abs(row[0].x + row[-1].x - 2.0 * axis)
        if error > tolerance:
            reasons.append("dummies not mirrored")
    return (left, right), error, reasons


def judge(group, members, fingers, tolerance=TOLERANCE_UM):
    """Equal centroids, each member the mirror image of its image member
    (itself unless named) about the group's vertical axis, and one dummy at
    each end of the group's row, mirrored about the row's axis.

    members holds the fingers of each member, and fingers every finger of
    the cell, dummies included."""
    names = [member.name for member in group.members]
    images = {member.name: member.image or member.name for member in group.members}
    for name, image in images.items():
        if images.get(image) != name:
            raise PlacementError(f"group {group.name}: {name} mirrors {image}, "
                                 f"which does not mirror {name}")

    counts = tuple(len(members[name]) for name in names)
    empty = [name for name in names if not members[name]]
    if empty:
        return Verdict(group.name, group.cell, counts, math.nan, math.nan, (), math.nan,
                       [f"{' '.join(empty)} has no devices"])
    if len(names) < 2:
        return Verdict(group.name, group.cell, counts, math.nan, math.nan, (), math.nan,
                       ["fewer than two members"])

    # A member and its image share one centroid between them
    reasons = []
    centres = {}
    for name in names:
        paired = members[name] if images[name] == name else members[name] + members[images[name]]
        centres[name] = centroid(paired)
    spread = 0.0
    for axis in (0, 1):
        values = [centres[name][axis] for name in names]
        spread = max(spread, max(values) - min(values))
    if spread > tolerance:
        reasons.append("centroids differ")

    everything = [finger for name in names for finger in members[name]]
    axis = centroid(everything)[0]
    mirror = max(mirror_error(members[name], axis, members[images[name]]) for name in names)
    if mirror > tolerance:
        reasons.append("not mirrored")

    dummies, dummy_um, dummy_reasons = row_ends(everything, fingers, tolerance)
    return Verdict(group.name, group.cell, counts, spread, mirror, dummies, dummy_um,
                   reasons + dummy_reasons)


# ----------------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------------

def magic_command():
    magic = shutil.which("magic")
    if magic is None:
        raise PlacementError("magic is not on the PATH")
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise PlacementError("PDK_ROOT is not set")
    rcfile = Path(root) / MAGICRC
    if not rcfile.is_file():
        raise PlacementError(f"{rcfile}: no such file")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile)]


def extract(folder, work, cells):
    """Flatten each cell in a copy of the drawn folder and extract it."""
    folder = Path(folder).resolve()
    work = Path(work).resolve()
    if not folder.is_dir():
        raise PlacementError(f"{folder}: no such folder")
    if work == folder:
        raise PlacementError("the work folder must not be the drawn folder")
    missing = [cell for cell in cells if not (folder / f"{cell}.mag").is_file()]
    if missing:
        raise PlacementError(f"{folder}: missing cell {' '.join(missing)}")
    command = magic_command()

    # Magic would read an older copy of a cell over the new one, so a work
    # folder must be new, empty or one of this script's own.
    script = work / "placement_extract.tcl"
    if work.is_dir() and any(work.iterdir()) and not script.is_file():
        raise PlacementError(f"{work}: the work folder holds other files")
    work.mkdir(parents=True, exist_ok=True)
    for stale in list(work.glob("*.mag")) + list(work.glob("*.ext")):
        stale.unlink()
    for drawn in folder.glob("*.mag"):
        shutil.copy(drawn, work / drawn.name)

    lines = ["drc off"]
    for cell in cells:
        lines += [f"load {cell}", f"flatten {cell}{FLAT_SUFFIX}", f"load {cell}{FLAT_SUFFIX}", "extract all"]
    lines.append("quit -noprompt")
    script.write_text("\n".join(lines) + "\n")

    log = work / "magic.log"
    try:
        with open(log, "w") as output:
            result = subprocess.run(command + [script.name], cwd=work, stdin=subprocess.DEVNULL,
                                    stdout=output, stderr=subprocess.STDOUT, timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PlacementError(f"magic took over {MAGIC_TIMEOUT_S} s; see {log}") from None
    if result.returncode != 0:
        raise PlacementError(f"magic exited with {result.returncode}; see {log}")
    return {cell: work / f"{cell}{FLAT_SUFFIX}.ext" for cell in cells}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def figure(value):
    return "-" if math.isnan(value) else f"{value:.4f}"


def check(extractions, groups=GROUPS, singles=SINGLES, rules=DERIVED, tolerance=TOLERANCE_UM):
    """Verdicts of every group, from the flat extraction of each cell."""
    verdicts = []
    for cell in dict.fromkeys(group.cell for group in groups):
        cell_groups = [group for group in groups if group.cell == cell]
        fingers = read_extraction(extractions[cell])
        members = sort_fingers(cell, fingers, cell_groups, singles.get(cell, ()), rules.get(cell, {}))
        for group in cell_groups:
            verdicts.append(judge(group, {member.name: members[(group.name, member.name)]
                                          for member in group.members}, fingers, tolerance))
    return verdicts


def report(verdicts, groups=GROUPS, tolerance=TOLERANCE_UM):
    names = {group.name: " ".join(member.name for member in group.members) for group in groups}
    print(f"{'group':<14} {'cell':<12} {'members':<12} {'fingers':<10} {'dummies':<8} "
          f"{'centroid_um':>11} {'mirror_um':>10} {'dummy_um':>9}  result")
    for verdict in verdicts:
        result = "pass" if verdict.passed else "FAIL " + ", ".join(verdict.reasons)
        counts = " ".join(str(count) for count in verdict.counts)
        dummies = " ".join(str(count) for count in verdict.dummies) or "-"
        print(f"{verdict.group:<14} {verdict.cell:<12} {names[verdict.group]:<12} {counts:<10} "
              f"{dummies:<8} {figure(verdict.centroid_um):>11} {figure(verdict.mirror_um):>10} "
              f"{figure(verdict.dummy_um):>9}  {result}")
    failed = [verdict.group for verdict in verdicts if not verdict.passed]
    print(f"placement: {len(verdicts)} groups, tolerance {tolerance} um, {len(failed)} failed")
    if failed:
        print(f"placement: failed: {' '.join(failed)}")
    return not failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Common-centroid check of the drawn core leaves.")
    parser.add_argument("folder", help="folder of drawn .mag cells, which is only read")
    parser.add_argument("--work", help="folder for the copy and its extraction (default: temporary)")
    arguments = parser.parse_args(argv)

    cells = list(dict.fromkeys(group.cell for group in GROUPS))
    try:
        if arguments.work:
            verdicts = check(extract(arguments.folder, arguments.work, cells))
        else:
            with tempfile.TemporaryDirectory(prefix="placement_") as work:
                verdicts = check(extract(arguments.folder, work, cells))
    except PlacementError as error:
        print(f"placement.py: {error}", file=sys.stderr)
        return 2
    return 0 if report(verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
