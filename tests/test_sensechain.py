import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model")]

import sensechain  # noqa: E402

FIGURES = {"lna_noise_v_rthz": 10e-9, "mixer_noise_rest_v_rthz": 20e-9, "enbw_hz": 1e5,
           "preamp_integrated_v": 3e-6, "preamp_sampled_v": 4e-6}


def test_sample_sigma_known_answer():
    # (2 * 3^2 * 100 + 400) e-18 V^2/Hz over 1e5 Hz is 2.2e-10 V^2, and the preamp adds 2.5e-11
    expected = math.sqrt(2.2e-10 + 2.5e-11)
    assert sensechain.sample_sigma_v(FIGURES, 3.0) == pytest.approx(expected)
    assert sensechain.comparison_sigma_v(FIGURES, 3.0) == pytest.approx(math.sqrt(2) * expected)


def test_lna_counts_both_sidebands():
    quiet = dict(FIGURES, mixer_noise_rest_v_rthz=0.0, preamp_integrated_v=0.0, preamp_sampled_v=0.0)
    assert sensechain.sample_sigma_v(quiet, 2.0) == pytest.approx(math.sqrt(2) * 2.0 * 10e-9 * math.sqrt(1e5))


@pytest.mark.parametrize("name, value", [("enbw_hz", -1.0), ("lna_noise_v_rthz", float("nan")), ("preamp_sampled_v", None)])
def test_bad_figure_fails(name, value):
    figures = dict(FIGURES)
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(sensechain.SenseChainError):
        sensechain.sample_sigma_v(figures, 3.0)


def test_bad_gain_fails():
    with pytest.raises(sensechain.SenseChainError):
        sensechain.sample_sigma_v(FIGURES, 0.0)


def test_figures_read_from_a_log():
    log = "enbw_hz = 1.5e5\nnoise\nenbw_hz = 1.6e5\nlpf_tau_s = 1.6e-06\n"
    assert sensechain.read_figures(log, ["enbw_hz", "lpf_tau_s"]) == {"enbw_hz": 1.6e5, "lpf_tau_s": 1.6e-6}


@pytest.mark.parametrize("log", ["lpf_tau_s = 1e-6\n", "enbw_hz = fast\nlpf_tau_s = 1e-6\n", "enbw_hz = inf\nlpf_tau_s = 1\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(sensechain.SenseChainError):
        sensechain.read_figures(log, ["enbw_hz", "lpf_tau_s"])
