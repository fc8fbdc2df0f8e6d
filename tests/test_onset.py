import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model")]

import onset  # noqa: E402

BEAT_V = 0.1
STEP_V = 32e-6
GAIN = 25000.0


def results(start_v=(2e-6, -1.6e-6), stop_v=(1e-6, -0.8e-6), decisions=None, beat_v=BEAT_V, level_v=0.01, gain=GAIN):
    """Run figures as run_jobs returns them: the given errors of the start and the stop at each
    phase, decisions (right by default), and the preamp's level and gain without the beat."""
    found = {}
    errors = {"start": dict(zip(onset.PHASES, start_v)), "stop": dict(zip(onset.PHASES, stop_v))}
    for name, phase, shift, edge in onset.cases(STEP_V):
        running = beat_v if edge == "start" else 0.0
        figures = {"scale_v": 3.3, "beat_i": running, "beat_q": running, "lpf_out": 1e-6, "cmp": 0.0}
        if edge is None:
            figures["preamp_out"] = level_v + gain * shift
        elif shift == 0:
            figures["preamp_out"] = level_v + gain * errors[edge][phase]
        else:
            right = shift > 0
            figures |= {"preamp_out": 0.8 if right else -0.8, "cmp": float((decisions or {}).get(name, right))}
        found[name] = (figures, 10.0)
    return found


def test_cases_cover_both_phases_signs_and_edges():
    decided = sorted((phase, round(shift * 1e6, 9)) for _, phase, shift, edge in onset.cases(STEP_V) if edge == "start")
    assert decided == [(0, -40.0), (0, 0.0), (0, 40.0), (180, -40.0), (180, 0.0), (180, 40.0)]
    stops = sorted((phase, shift) for _, phase, shift, edge in onset.cases(STEP_V) if edge == "stop")
    assert stops == [(0, 0.0), (180, 0.0)]
    gains = sorted(shift for _, _, shift, edge in onset.cases(STEP_V) if edge is None)
    assert gains == [-onset.GAIN_SHIFT_V, onset.GAIN_SHIFT_V]


def test_errors_add_both_edges():
    figures = onset.judge(results(), BEAT_V, STEP_V)
    assert figures["onset_start_0_v"] == pytest.approx(2e-6)
    assert figures["onset_stop_180_v"] == pytest.approx(-0.8e-6)
    assert figures["onset_error_0_v"] == pytest.approx(3e-6)
    assert figures["onset_error_180_v"] == pytest.approx(-2.4e-6)
    assert (figures["onset_low_v"], figures["onset_high_v"]) == (pytest.approx(-2.4e-6), pytest.approx(3e-6))
    assert figures["onset_error_codes"] == pytest.approx(3e-6 / STEP_V)
    assert figures["onset_preamp_gain"] == pytest.approx(GAIN)
    assert figures["onset_errors"] == 0 and figures["onset_cpu_s"] == 100.0


def test_extremes_in_both_orders():
    figures = onset.judge(results((-3e-6, 1e-6), (-1e-6, 0.5e-6)), BEAT_V, STEP_V)
    assert (figures["onset_low_v"], figures["onset_high_v"]) == (pytest.approx(-4e-6), pytest.approx(1.5e-6))
    assert figures["onset_error_codes"] == pytest.approx(4e-6 / STEP_V)


@pytest.mark.parametrize("name", ["decide_0_plus", "decide_180_minus"])
def test_wrong_decision_counts(name):
    wrong = {name: name.endswith("minus")}
    figures = onset.judge(results(decisions=wrong), BEAT_V, STEP_V)
    assert figures["onset_errors"] == 1
    assert figures[f"onset_cmp_{name.removeprefix('decide_')}"] == int(name.endswith("minus"))


def test_saturated_error_has_no_figure_but_keeps_the_decisions():
    with pytest.raises(onset.OnsetError) as failed:
        onset.judge(results((30e-6, -1e-6), decisions={"decide_0_plus": False}), BEAT_V, STEP_V)
    assert failed.value.figures["onset_errors"] == 1
    assert "onset_error_0_v" not in failed.value.figures


def test_beat_off_its_amplitude_fails():
    with pytest.raises(onset.OnsetError):
        onset.judge(results(beat_v=0.95 * BEAT_V), BEAT_V, STEP_V)


@pytest.mark.parametrize("beat, step", [(0.0, STEP_V), (BEAT_V, -STEP_V)])
def test_bad_inputs_fail(beat, step):
    with pytest.raises(onset.OnsetError):
        onset.judge(results(), beat, step)


def test_gain_of_the_wrong_sign_fails():
    with pytest.raises(onset.OnsetError):
        onset.judge(results(gain=-GAIN), BEAT_V, STEP_V)


def test_missing_run_fails():
    found = results()
    del found["stop_180"]
    with pytest.raises(onset.OnsetError):
        onset.judge(found, BEAT_V, STEP_V)


def test_deck_takes_every_parameter_once():
    text = (ROOT / "benches/onset.sp").read_text()
    changed = onset.with_parameters(text, {"beat": 0.125, "phase": 180, "shift": -4e-05, "start": 1, "stop": 1})
    assert ".param beat=0.125 phase=180 shift=-4e-05 selq=0 start=1 stop=1" in changed
    with pytest.raises(onset.OnsetError):
        onset.with_parameters(text, {"missing": 1})
