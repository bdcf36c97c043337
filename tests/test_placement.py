# ------------------------------------------------------------------
# test_placement.py   common-centroid check of the drawn leaves
# ------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import placement  # noqa: E402

SCRIPT  = ROOT / "layout" / "placement.py"
DRAWING = ROOT / "layout" / "core.tcl"
FAULTS  = ROOT / "tests" / "faults"
CASES   = ROOT / "tests" / "cases"
LEAVES  = ["tail_mirror", "gm", "fold", "quad", "reset"]

# The hand-written row: dummy A B B A dummy, one finger a unit, fingers
# 0.2 by 5 um, corners 1 um apart from x = -2.5 um, so centres at corner + 0.1 um
# and the axis at 0.1 um.
PAIR = (placement.Group("pair", "case", (placement.Member("A", "inp", ("tail", "outp")),
                                         placement.Member("B", "inn", ("tail", "outn")))),)
SWAPPED = (placement.Group("pair", "case", tuple(reversed(PAIR[0].members))),)


def run(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=env)


def draw(script, folder):
    """Draw the leaves as make layout does, in a folder of their own."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on the PATH")
    root = os.environ.get("PDK_ROOT", "")
    rcfile = Path(root) / placement.MAGICRC
    if not root or not rcfile.is_file():
        pytest.fail(f"the Magic set-up of IHP SG13G2 is missing ({rcfile}); set PDK_ROOT")
    folder.mkdir(parents=True)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=placement.MAGIC_TIMEOUT_S)
    missing = [cell for cell in LEAVES if not (folder / f"{cell}.mag").is_file()]
    assert not missing, f"magic drew no {missing}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    return folder


def lines_of(output):
    return {line.split()[0]: line for line in output.splitlines() if line.strip()}


def drawn_with(base, fault):
    """Check of the leaves drawn from a copy of the script with a fault applied."""
    (base / "layout").mkdir()
    shutil.copy(DRAWING, base / "layout" / "core.tcl")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULTS / fault)], cwd=base,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    folder = draw(base / "layout" / "core.tcl", base / "draw")
    return run(folder, "--work", base / "work")


# ------------------------------------------------------------------
# Drawn leaves, product and planted fault
# ------------------------------------------------------------------

@pytest.fixture(scope="session")
def product(tmp_path_factory):
    base = tmp_path_factory.mktemp("placement_product")
    folder = draw(DRAWING, base / "draw")
    return folder, run(folder, "--work", base / "work")


@pytest.fixture(scope="session")
def swapped(tmp_path_factory):
    return drawn_with(tmp_path_factory.mktemp("placement_swap"), "quad_finger_swap.patch")


@pytest.fixture(scope="session")
def dummy_moved(tmp_path_factory):
    return drawn_with(tmp_path_factory.mktemp("placement_dummy"), "quad_dummy_moved.patch")


def test_product_leaves_pass(product):
    _, result = product
    assert result.returncode == 0, result.stdout + result.stderr
    rows = lines_of(result.stdout)
    for group in placement.GROUPS:
        assert rows[group.name].split()[-6:] == ["1", "1", "0.0000", "0.0000", "0.0000", "pass"], rows[group.name]
    assert rows["reset"].split()[:8] == ["reset", "reset", "MP", "MN", "MX", "4", "4", "4"]
    assert f"{len(placement.GROUPS)} groups, tolerance 0.01 um, 0 failed" in result.stdout


def test_quad_finger_swap_fails(swapped):
    assert swapped.returncode == 1, swapped.stdout + swapped.stderr
    rows = lines_of(swapped.stdout)
    assert "FAIL centroids differ" in rows["quad_xp"]
    assert rows["quad_xn"].endswith(" pass")
    assert "placement: failed: quad_xp\n" in swapped.stdout


# The whole row moves one dummy to the right, so each half stays balanced
# about its own axis and only the dummies show it.
def test_quad_dummy_moved_fails(dummy_moved):
    assert dummy_moved.returncode == 1, dummy_moved.stdout + dummy_moved.stderr
    rows = lines_of(dummy_moved.stdout)
    for group in ("quad_xp", "quad_xn"):
        head, _, reasons = rows[group].partition(" FAIL ")
        assert head.split()[-5:] == ["2", "0", "0.0000", "0.0000", "-"], rows[group]
        assert reasons == "2 dummies at the left end, no dummy at the right end"
    for group in placement.GROUPS:
        if group.cell != "quad":
            assert rows[group.name].endswith(" pass"), rows[group.name]
    assert "placement: failed: quad_xp quad_xn\n" in dummy_moved.stdout


def test_drawn_folder_is_never_the_work_folder(product):
    folder, _ = product
    result = run(folder, "--work", folder)
    assert result.returncode == 2
    assert "must not be the drawn folder" in result.stderr


def test_work_folder_of_other_files_fails(product, tmp_path):
    folder, _ = product
    (tmp_path / "notes.txt").write_text("kept\n")
    result = run(folder, "--work", tmp_path)
    assert result.returncode == 2
    assert "holds other files" in result.stderr
    assert (tmp_path / "notes.txt").is_file()


def test_missing_cell_fails(tmp_path):
    (tmp_path / "gm.mag").write_text("magic\n")
    result = run(tmp_path, "--work", tmp_path / "work")
    assert result.returncode == 2
    assert "missing cell tail_mirror fold quad reset" in result.stderr


def test_missing_pdk_fails(product):
    folder, _ = product
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run(folder, env=env)
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stderr


def test_missing_magic_fails(product, tmp_path):
    folder, _ = product
    result = run(folder, env={**os.environ, "PATH": str(tmp_path)})
    assert result.returncode == 2
    assert "magic is not on the PATH" in result.stderr


# ------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------

def test_reader_gives_gate_centres_in_um():
    fingers = placement.read_extraction(CASES / "placement_balanced.ext.txt")
    assert len(fingers) == 6
    first = fingers[1]
    assert first.gate == "inp" and set(first.channel) == {"tail", "outp"}
    assert math.isclose(first.x, -1.5 + 0.1)
    assert math.isclose(first.y, -5.0 + 2.5)
    assert math.isclose(first.length, 0.2) and math.isclose(first.width, 5.0)
    assert placement.is_dummy(fingers[0]) and not placement.is_dummy(first)


def test_missing_file_fails(tmp_path):
    with pytest.raises(placement.PlacementError, match="no such file"):
        placement.read_extraction(tmp_path / "absent.ext")


@pytest.mark.parametrize("case, message", [
    ("placement_garbled.ext.txt", ":15: expected a substrate, a gate and two terminals"),
    ("placement_unknown.ext.txt", ":14: unknown device line"),
])
def test_bad_case_fails(case, message):
    with pytest.raises(placement.PlacementError, match=message):
        placement.read_extraction(CASES / case)


@pytest.mark.parametrize("old, new, message", [
    ("scale 1000 1 0.5\n", "", "no scale line"),
    ("l=40 w=1000 \"tail\" \"inp\"", "l=4O w=1000 \"tail\" \"inp\"", "'4O' is not a number"),
    ("-300 -1000 -299 -999", "-300 -1000 -299", "'l=40' is not a number"),
    ("\"tail\" \"inp\" 80", "\"tail\" inp 80", "'inp' is not a quoted net name"),
    ("sg13_lv_pmos -300", "sg13_hv_pmos -300", "unknown device sg13_hv_pmos"),
    ("port \"inp\"", "use cell unit 1 0 0 0 1 0\nport \"inp\"", "holds a subcell"),
])
def test_garbled_line_fails(tmp_path, old, new, message):
    text = (CASES / "placement_balanced.ext.txt").read_text()
    assert old in text
    path = tmp_path / "garbled.ext"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(placement.PlacementError, match=message):
        placement.read_extraction(path)


# ------------------------------------------------------------------
# Grouping and judgement
# ------------------------------------------------------------------

def verdict_of(case, groups):
    return placement.check({"case": CASES / case}, groups, {}, {})[0]


@pytest.mark.parametrize("groups", [PAIR, SWAPPED])
def test_balanced_pair_passes(groups):
    verdict = verdict_of("placement_balanced.ext.txt", groups)
    assert verdict.passed, verdict.reasons
    assert verdict.counts == (2, 2) and verdict.dummies == (1, 1)
    assert verdict.centroid_um < 1e-9 and verdict.mirror_um < 1e-9 and verdict.dummy_um < 1e-9


# A moved 0.5 um right: A's centroid moves 0.25 um, and about the common
# axis at 0.225 um every finger lands 0.25 um from its own partner, the
# dummies too.
@pytest.mark.parametrize("groups", [PAIR, SWAPPED])
def test_moved_unit_fails(groups):
    verdict = verdict_of("placement_moved.ext.txt", groups)
    assert verdict.reasons == ["centroids differ", "not mirrored", "dummies not mirrored"]
    assert math.isclose(verdict.centroid_um, 0.25, abs_tol=1e-9)
    assert math.isclose(verdict.mirror_um, 0.25, abs_tol=1e-9)
    assert math.isclose(verdict.dummy_um, 0.25, abs_tol=1e-9)


# ------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------

# The right dummy 0.5 um further out, the units untouched
@pytest.mark.parametrize("groups", [PAIR, SWAPPED])
def test_moved_dummy_fails(groups):
    verdict = verdict_of("placement_dummy_moved.ext.txt", groups)
    assert verdict.reasons == ["dummies not mirrored"]
    assert verdict.dummies == (1, 1)
    assert verdict.centroid_um < 1e-9 and verdict.mirror_um < 1e-9
    assert math.isclose(verdict.dummy_um, 0.5, abs_tol=1e-9)


@pytest.mark.parametrize("groups", [PAIR, SWAPPED])
def test_missing_dummy_fails(groups):
    verdict = verdict_of("placement_dummy_missing.ext.txt", groups)
    assert verdict.reasons == ["no dummy at the right end"]
    assert verdict.dummies == (1, 0) and math.isnan(verdict.dummy_um)


RIGHT_DUMMY = "sg13_lv_pmos 500 -1000 501 -999 l=40 w=1000 \"tail\" \"tail\""
LEFT_DUMMY  = "sg13_lv_pmos -500 -1000 -499 -999 l=40 w=1000 \"tail\" \"tail\""


@pytest.mark.parametrize("old, new, dummies, reasons", [
    (RIGHT_DUMMY, RIGHT_DUMMY.replace("500 -1000 501", "-700 -1000 -699"), (2, 0),
     ["2 dummies at the left end", "no dummy at the right end"]),
    (LEFT_DUMMY, LEFT_DUMMY.replace("-500 -1000 -499", "700 -1000 701"), (0, 2),
     ["no dummy at the left end", "2 dummies at the right end"]),
    (RIGHT_DUMMY, RIGHT_DUMMY.replace("500 -1000 501", "0 -1000 1"), (1, 0),
     ["no dummy at the right end", "1 dummy inside the row"]),
    (RIGHT_DUMMY, RIGHT_DUMMY.replace("500 -1000 501", "500 -400 501"), (1, 0),
     ["no dummy at the right end"]),
])
def test_dummy_out_of_place_fails(tmp_path, old, new, dummies, reasons):
    text = (CASES / "placement_balanced.ext.txt").read_text()
    assert old in text
    path = tmp_path / "case.ext"
    path.write_text(text.replace(old, new, 1))
    verdict = placement.check({"case": path}, PAIR, {}, {})[0]
    assert verdict.reasons == reasons
    assert verdict.dummies == dummies


def test_unit_off_the_row_fails(tmp_path):
    text = (CASES / "placement_balanced.ext.txt").read_text()
    old = "sg13_lv_pmos 300 -1000 301 -999"
    assert old in text
    path = tmp_path / "case.ext"
    path.write_text(text.replace(old, "sg13_lv_pmos 300 -800 301 -799", 1))
    verdict = placement.check({"case": path}, PAIR, {}, {})[0]
    assert verdict.reasons == ["centroids differ", "not mirrored", "not on one row"]
    assert verdict.dummies == () and math.isnan(verdict.dummy_um)


# ------------------------------------------------------------------
# Members that mirror each other
# ------------------------------------------------------------------

SWITCHES = placement.Group("switch", "case", (placement.Member("P", "g", ("vdd", "outp"), "N"),
                                              placement.Member("N", "g", ("vdd", "outn"), "P"),
                                              placement.Member("X", "g", ("outp", "outn"))))


def finger(x, gate, channel):
    return placement.Finger("sg13_lv_pmos", x, 0.0, 0.2, 5.0, gate, channel, "case")


def switch_row(p_xs, n_xs):
    """dummy P P X X N N dummy, X at -0.5 and 0.5 um, dummies at -3 and 3 um"""
    fingers = [finger(-3.0, "vdd", ("vdd", "vdd")), finger(3.0, "vdd", ("vdd", "vdd"))]
    members = {"P": [finger(x, "g", ("vdd", "outp")) for x in p_xs],
               "N": [finger(x, "g", ("vdd", "outn")) for x in n_xs],
               "X": [finger(x, "g", ("outp", "outn")) for x in (-0.5, 0.5)]}
    return members, fingers + [item for name in members for item in members[name]]


def test_mirrored_switches_pass():
    members, fingers = switch_row((-2.0, -1.5), (1.5, 2.0))
    verdict = placement.judge(SWITCHES, members, fingers)
    assert verdict.passed, verdict.reasons
    assert verdict.dummies == (1, 1)
    assert verdict.centroid_um < 1e-9 and verdict.mirror_um < 1e-9 and verdict.dummy_um < 1e-9


# One outer finger 0.1 um out, on either side and with the members in
# either order: the axis moves 0.1/6 um, P and N together sit 0.025 um off
# X, the outer fingers miss their images by 0.1 - 0.2/6 um and the dummies
# by 0.2/6 um.
@pytest.mark.parametrize("p_xs, n_xs", [((-2.0, -1.5), (1.5, 2.1)), ((-2.1, -1.5), (1.5, 2.0))])
@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_mirrored_switches_moved_fail(p_xs, n_xs, order):
    members, fingers = switch_row(p_xs, n_xs)
    group = placement.Group("switch", "case", tuple(SWITCHES.members[index] for index in order))
    verdict = placement.judge(group, members, fingers)
    assert verdict.reasons == ["centroids differ", "not mirrored", "dummies not mirrored"]
    assert math.isclose(verdict.centroid_um, 0.025, abs_tol=1e-9)
    assert math.isclose(verdict.mirror_um, 0.1 - 0.2 / 6, abs_tol=1e-9)
    assert math.isclose(verdict.dummy_um, 0.2 / 6, abs_tol=1e-9)


def test_mirrored_switches_of_unequal_fingers_fail():
    members, fingers = switch_row((-2.0, -1.5), (1.5,))
    verdict = placement.judge(SWITCHES, members, fingers)
    assert "not mirrored" in verdict.reasons and math.isinf(verdict.mirror_um)


def test_one_sided_image_fails():
    members, fingers = switch_row((-2.0, -1.5), (1.5, 2.0))
    group = placement.Group("switch", "case", (SWITCHES.members[0], placement.Member("N", "g", ("vdd", "outn")),
                                               SWITCHES.members[2]))
    with pytest.raises(placement.PlacementError, match="P mirrors N, which does not mirror P"):
        placement.judge(group, members, fingers)


# Inner fingers 0.1 um off and outer 0.05 um, then the other way round
@pytest.mark.parametrize("xs", [(-2.05, -1.1, 1.0, 2.0), (-2.1, -1.05, 1.0, 2.0)])
def test_mirror_takes_the_worst_finger(xs):
    fingers = [placement.Finger("sg13_lv_pmos", x, 0.0, 0.2, 5.0, "inp", ("tail", "outp"), "case")
               for x in xs]
    assert math.isclose(placement.mirror_error(fingers, 0.0), 0.1, abs_tol=1e-9)
    assert math.isclose(placement.mirror_error(list(reversed(fingers)), 0.0), 0.1, abs_tol=1e-9)


# Each finger is matched once: the images of -1.0 and 0.8 take 1.1 and
# -1.0, so the image of 1.1 at -1.1 is left with 0.8.
def test_mirror_uses_each_finger_once():
    fingers = [placement.Finger("sg13_lv_pmos", x, 0.0, 0.2, 5.0, "inp", ("tail", "outp"), "case")
               for x in (-1.0, 0.8, 1.1)]
    assert math.isclose(placement.mirror_error(fingers, 0.0), 1.9, abs_tol=1e-9)


def test_tolerance_is_a_bound():
    fingers = placement.read_extraction(CASES / "placement_moved.ext.txt")
    members = placement.sort_fingers("case", fingers, PAIR)
    units = {"A": members[("pair", "A")], "B": members[("pair", "B")]}
    assert placement.judge(PAIR[0], units, fingers, 0.26).passed
    assert not placement.judge(PAIR[0], units, fingers, 0.24).passed


def test_member_with_no_devices_fails():
    empty = (placement.Group("pair", "case", PAIR[0].members + (placement.Member("C", "inp", ("tail", "outc")),)),)
    verdict = verdict_of("placement_balanced.ext.txt", empty)
    assert not verdict.passed
    assert verdict.reasons == ["C has no devices"]


def test_device_in_no_group_fails():
    alone = (placement.Group("pair", "case", PAIR[0].members[:1] + (placement.Member("B", "inn", ("tail", "outp")),)),)
    with pytest.raises(placement.PlacementError, match="gate inn on outn/tail is in no group"):
        verdict_of("placement_balanced.ext.txt", alone)


def test_single_is_left_out():
    fingers = placement.read_extraction(CASES / "placement_balanced.ext.txt")
    members = placement.sort_fingers("case", fingers, PAIR[:0], PAIR[0].members)
    assert members == {}


def test_derived_net_is_named_by_its_device():
    fingers = placement.read_extraction(CASES / "placement_balanced.ext.txt")
    assert placement.derived_nets(fingers, {"node": ("inp", "tail")}) == {"outp": "node"}
    with pytest.raises(placement.PlacementError, match="0 nets found"):
        placement.derived_nets(fingers, {"node": ("inp", "outn")})
