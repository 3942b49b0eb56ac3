"""Tests of the Monte Carlo summary on sample folders of known figures."""

import math

import pytest

from potq import MeasureError, montecarlo

FIGURES = {"freq_mhz": 20.0, "io1_amp_ua": 100.0, "amp_ratio": 1.0, "phase_err_deg": 0.0, "idd_ma": 1.2}


def write_sample(folder, index, text):
    sample = folder / f"tt_sample_{index}"
    sample.mkdir()
    if text is not None:
        (sample / "post.log").write_text(text)


def figure_lines(**changes):
    figures = dict(FIGURES, **changes)
    return "oscillates = 1\n" + "".join(f"{name} = {value}\n" for name, value in figures.items())


@pytest.mark.parametrize("phases", [(-1.5, 0.5, 1.0), (1.0, 0.5, -1.5)])
def test_mean_sigma_and_worst(tmp_path, phases):
    for index, phase in enumerate(phases, 1):
        write_sample(tmp_path, index, figure_lines(phase_err_deg=phase, idd_ma=1.0 + 0.1 * index))
    found, missing = montecarlo.collect(tmp_path)
    rows = montecarlo.summary(found)
    count, mean, sigma, least, greatest, worst = rows["phase_err_deg"]
    assert count == 3 and not missing
    assert abs(mean - 0.0) < 1e-12
    assert abs(sigma - math.sqrt(3.5 / 2)) < 1e-12
    assert (least, greatest, worst) == (-1.5, 1.0, -1.5)
    assert rows["idd_ma"][5] == pytest.approx(1.3)


def test_samples_without_figures_are_listed(tmp_path):
    write_sample(tmp_path, 1, figure_lines())
    write_sample(tmp_path, 2, "oscillates = 0\n")
    write_sample(tmp_path, 3, None)
    write_sample(tmp_path, 10, "osc.txt: io1 envelope moves +3.00% across 1 us\n")
    found, missing = montecarlo.collect(tmp_path)
    assert list(found) == ["tt_sample_1"]
    assert missing["tt_sample_2"] == "does not oscillate"
    assert missing["tt_sample_3"] == "no post.log"
    assert "not a figure" in missing["tt_sample_10"]


def test_garbled_value_is_no_figure(tmp_path):
    write_sample(tmp_path, 1, figure_lines().replace("= 20.0", "= 2O.0"))
    found, missing = montecarlo.collect(tmp_path)
    assert not found and "no number" in missing["tt_sample_1"]


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="no tt sample folders"):
        montecarlo.collect(tmp_path)
    assert montecarlo.main(["montecarlo", str(tmp_path)]) == 1


def test_no_sample_with_figures_fails(tmp_path):
    write_sample(tmp_path, 1, "oscillates = 0\n")
    found, _ = montecarlo.collect(tmp_path)
    with pytest.raises(MeasureError, match="no sample has"):
        montecarlo.summary(found)
