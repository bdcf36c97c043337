# ------------------------------------------------------------------
# test_gm_table.py    Tests of the gm-against-code log reader
# ------------------------------------------------------------------

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


gm_table = load("gm_table", "benches/blocks/gm_table.py")
coefficients = load("gen_coefficients", "logic/gen_coefficients.py")


def write_log(path, gm=None, tail=None, extra=()):
    gm = gm if gm is not None else {code: (code + 1) * 1e-5 for code in range(32)}
    tail = tail if tail is not None else {code: 50e-6 + code * 3e-6 for code in range(32)}
    lines = ["Circuit: gm against code", "Doing analysis at TEMP = 27.000000"]
    lines += [f"gm_{code} = {value:.6e}" for code, value in gm.items()]
    lines += [f"tail_{code}          = {value:.6e}" for code, value in tail.items()]
    lines += list(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_answer(tmp_path):
    gm, tail = gm_table.read_log(write_log(tmp_path / "run.log"))
    assert gm[0] == pytest.approx(1e-5, rel=1e-6)
    assert gm[7] == pytest.approx(8e-5, rel=1e-6)
    assert gm[31] == pytest.approx(32e-5, rel=1e-6)
    assert tail[31] == pytest.approx(143e-6, rel=1e-6)


def test_csv_round_trip(tmp_path):
    gm, _ = gm_table.read_log(write_log(tmp_path / "run.log"))
    csv_path = tmp_path / "gm.csv"
    csv_path.write_text(gm_table.render(gm, ["signoff", "sim"], "typical", "tt, 1.2 V, 27 C"))
    assert "generated" in csv_path.read_text().splitlines()[0]
    values = coefficients.read_gm(str(csv_path))
    assert values[0] == pytest.approx(1e-5, rel=1e-6)
    assert values[31] == pytest.approx(32e-5, rel=1e-6)


@pytest.mark.parametrize("gm, extra, message", [
    ({code: 1e-5 * (code + 1) for code in range(31)}, (), "missing for codes \\[31\\]"),
    (None, ("gm_5 = nan",), "gm_5"),
    (None, ("gm_33 = 1e-5",), "outside"),
    (None, ("tail_4 = abc",), "not a number"),
    ({code: -1e-5 if code == 3 else 1e-5 * (code + 1) for code in range(32)}, (), "positive"),
])
def test_garbled_log_fails(tmp_path, gm, extra, message):
    path = write_log(tmp_path / "run.log", gm=gm, extra=extra)
    with pytest.raises(gm_table.TableError, match=message):
        gm_table.read_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(gm_table.TableError, match="no such file"):
        gm_table.read_log(tmp_path / "run.log")
