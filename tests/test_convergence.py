# ------------------------------------------------------------------
# test_convergence.py    Tests of the convergence comparison
# ------------------------------------------------------------------

import pytest

from benches import convergence
from benches.convergence import ConvergenceError


def write_runs(folder, runs):
    for run, figures in runs.items():
        (folder / run).mkdir(parents=True)
        (folder / run / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return str(folder)


def test_known_difference(tmp_path):
    normal = write_runs(tmp_path / "normal", {"typical": {"on_mv": 35.0, "rejection_db": 20.0}})
    halved = write_runs(tmp_path / "halved", {"typical": {"on_mv": 35.35, "rejection_db": 19.8}})
    results = {key[1]: difference for key, _, _, difference in
               convergence.compare(convergence.read_figures(normal), convergence.read_figures(halved))}
    assert results["on_mv"] == pytest.approx(-100 * 0.35 / 35.35, rel=1e-9)
    assert results["rejection_db"] == pytest.approx(100 * 0.2 / 19.8, rel=1e-9)


@pytest.mark.parametrize("normal_value, halved_value, code", [(35.0, 35.3, 0), (35.3, 35.0, 0),
                                                            (35.0, 36.0, 1), (36.0, 35.0, 1)])
def test_verdict_both_orders(tmp_path, capsys, normal_value, halved_value, code):
    runs = {"typical_flo_5e7": {"on_mv": 60.0}}
    normal = write_runs(tmp_path / "normal", runs | {"typical_flo_2.5e9": {"on_mv": normal_value}})
    halved = write_runs(tmp_path / "halved", runs | {"typical_flo_2.5e9": {"on_mv": halved_value}})
    assert convergence.main([normal, halved]) == code
    assert ("within" if code == 0 else "outside") in capsys.readouterr().out


def test_runs_must_match(tmp_path):
    normal = write_runs(tmp_path / "normal", {"typical": {"on_mv": 35.0}})
    halved = write_runs(tmp_path / "halved", {"slow_cold": {"on_mv": 35.0}})
    with pytest.raises(ConvergenceError):
        convergence.compare(convergence.read_figures(normal), convergence.read_figures(halved))


def test_missing_folder_fails(tmp_path):
    normal = write_runs(tmp_path / "normal", {"typical": {"on_mv": 35.0}})
    assert convergence.main([normal, str(tmp_path / "halved")]) == 1


@pytest.mark.parametrize("text", ["", "on_mv = n/a\n", "on_mv = nan\n", "on_mv: 35\n"])
def test_garbled_log_fails(tmp_path, text):
    (tmp_path / "typical").mkdir()
    (tmp_path / "typical" / "command.log").write_text(text)
    with pytest.raises(ConvergenceError):
        convergence.read_figures(str(tmp_path))


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(ConvergenceError):
        convergence.read_figures(str(tmp_path))


def sample_runs(offsets, psrs):
    runs = {"typical": {"offset_mv": 0.1, "psr_mv": 0.001}}
    for index, (offset, psr) in enumerate(zip(offsets, psrs), start=1):
        runs[f"typical_sample_{index}"] = {"offset_mv": offset, "psr_mv": psr}
    return runs


def test_sample_statistics_known_answer(tmp_path):
    # mean 2, sample sigma 2 (ddof 1): limits -4 and +8; the nominal run is left out
    folder = write_runs(tmp_path, sample_runs([0.0, 4.0, 0.0, 4.0, 2.0, 2.0], [0.1] * 6))
    values = {key[1]: value for key, value in convergence.sample_figures(convergence.read_figures(folder)).items()}
    sigma = (16 / 5) ** 0.5
    assert values["offset_mv-3sigma"] == pytest.approx(2 - 3 * sigma, rel=1e-12)
    assert values["offset_mv+3sigma"] == pytest.approx(2 + 3 * sigma, rel=1e-12)
    assert values["psr_mv-largest"] == pytest.approx(0.1)


@pytest.mark.parametrize("psrs", [[-0.3, 0.2], [0.2, -0.3]])
def test_sample_largest_magnitude_both_orders(tmp_path, psrs):
    folder = write_runs(tmp_path, sample_runs([1.0, 2.0], psrs))
    values = {key[1]: value for key, value in convergence.sample_figures(convergence.read_figures(folder)).items()}
    assert values["psr_mv-largest"] == -0.3


def test_sampled_verdict(tmp_path, capsys):
    normal = write_runs(tmp_path / "normal", sample_runs([0.0, 4.0, 1.0], [0.10, 0.20, 0.05]))
    halved = write_runs(tmp_path / "halved", sample_runs([0.0, 4.0, 1.0], [0.10, 0.21, 0.05]))
    assert convergence.main(["--samples", normal, halved]) == 1
    assert "psr_mv-largest" in capsys.readouterr().out


def test_sample_statistics_need_samples(tmp_path):
    folder = write_runs(tmp_path, {"typical": {"offset_mv": 0.1}, "typical_sample_1": {"offset_mv": 2.0}})
    with pytest.raises(ConvergenceError):
        convergence.sample_figures(convergence.read_figures(folder))


def test_sample_figure_missing_from_a_sample_fails(tmp_path):
    runs = sample_runs([1.0, 2.0, 3.0], [0.1, 0.2, 0.3])
    del runs["typical_sample_2"]["psr_mv"]
    folder = write_runs(tmp_path, runs)
    with pytest.raises(ConvergenceError):
        convergence.sample_figures(convergence.read_figures(folder))


def test_sample_figure_without_statistic_fails(tmp_path):
    folder = write_runs(tmp_path, {f"typical_sample_{index}": {"on_mv": 30.0 + index} for index in (1, 2)})
    with pytest.raises(ConvergenceError):
        convergence.sample_figures(convergence.read_figures(folder))
