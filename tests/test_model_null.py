import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import calibrate    # noqa: E402
import calibration  # noqa: E402
import spectrum     # noqa: E402

CASE = tomllib.loads((ROOT / "tests/cases/model_null.toml").read_text())
COEFFICIENTS = CASE["coefficients"]
MIXER = CASE["mixer"]


def beat(name):
    return complex(*MIXER[name])


def closed_form_codes(draw, shift_load, load_beat, trim_beat):
    """The model's null and peak in codes, as model/sapiq.va gives them."""
    null = calibration.code_of_trim(-draw / shift_load, COEFFICIENTS)
    peak = calibration.code_of_trim(-draw * (load_beat * trim_beat.conjugate()).real
                                    / (shift_load * abs(trim_beat) ** 2), COEFFICIENTS)
    return null, peak


# CODES AND TRIMS
@pytest.mark.parametrize("code", [-31, -12.5, -1, 0, 0.25, 7, 31])
def test_code_and_trim_invert_each_other(code):
    assert calibration.code_of_trim(calibration.trim_of_code(code, COEFFICIENTS), COEFFICIENTS) == pytest.approx(code)


def test_positive_code_lowers_the_p_load():
    assert calibration.trim_of_code(5, COEFFICIENTS) < 0 < calibration.trim_of_code(-5, COEFFICIENTS)


def test_trim_past_the_upper_part_is_out_of_reach():
    reach = COEFFICIENTS["upper_ohm"] / COEFFICIENTS["load_ohm"]
    assert calibration.code_of_trim(-1.01 * reach, COEFFICIENTS) == calibration.OUT_OF_REACH_CODE
    assert calibration.code_of_trim(1.01 * reach, COEFFICIENTS) == -calibration.OUT_OF_REACH_CODE


# MODEL'S NULL AND PEAK
def test_null_zeroes_the_shift():
    null, _ = closed_form_codes(MIXER["draw_shift_v"], MIXER["shift_load_v"], beat("load_beat"), beat("trim_beat"))
    trim = calibration.trim_of_code(null, COEFFICIENTS)
    assert MIXER["draw_shift_v"] + MIXER["shift_load_v"] * trim == pytest.approx(0, abs=1e-15)
    assert 0 < null < 31


def test_peak_is_the_least_beat_over_a_fine_sweep():
    draw, shift_load = MIXER["draw_shift_v"], MIXER["shift_load_v"]
    _, peak = closed_form_codes(draw, shift_load, beat("load_beat"), beat("trim_beat"))
    codes = np.linspace(-31, 31, 62001)
    magnitudes = [abs(beat("load_beat") * draw + beat("trim_beat") * shift_load * calibration.trim_of_code(c, COEFFICIENTS))
                  for c in codes]
    assert peak == pytest.approx(codes[int(np.argmin(magnitudes))], abs=2e-3)


def test_peak_and_null_meet_when_the_phases_agree():
    null, peak = closed_form_codes(MIXER["draw_shift_v"], MIXER["shift_load_v"], beat("trim_beat"), beat("trim_beat"))
    assert peak == pytest.approx(null)


# TRANSISTORS' NULL FROM THE SEARCH
def linear_shifts(codes, null):
    slope = 1e-3
    at_null = calibration.trim_of_code(null, COEFFICIENTS)
    return {code: slope * (calibration.trim_of_code(code, COEFFICIENTS) - at_null) for code in codes}


def test_null_between_the_codes_that_bracket_it():
    shifts = linear_shifts([0, 8, 10, 11, 12, 16], 10.4)
    assert calibrate.measured_null(shifts, COEFFICIENTS) == pytest.approx(10.4, abs=1e-9)


def test_null_on_the_n_load():
    shifts = linear_shifts([-16, -8, -7, -6, -4, 0], -7.3)
    assert calibrate.measured_null(shifts, COEFFICIENTS) == pytest.approx(-7.3, abs=1e-9)


def test_null_not_bracketed_gives_no_figure():
    with pytest.raises(calibrate.NoFigure, match="never change sign"):
        calibrate.measured_null(linear_shifts([0, 8, 12, 14, 15], 20.5), COEFFICIENTS)


def test_null_bracketed_twice_gives_no_figure():
    with pytest.raises(calibrate.NoFigure, match="more than once"):
        calibrate.measured_null({0: -1e-5, 4: 1e-5, 8: -1e-5, 16: 2e-5}, COEFFICIENTS)


# TRANSISTORS' PEAK FROM TWO RECORDS
def im2(code, offset, slope):
    return offset + slope * calibration.trim_of_code(code, COEFFICIENTS)


def test_peak_from_two_complex_points():
    offset, slope = 3e-5 * np.exp(0.4j), 2e-3 * np.exp(-2.6j)
    sweep = np.linspace(-31, 31, 62001)
    expected = sweep[int(np.argmin([abs(im2(c, offset, slope)) for c in sweep]))]
    before = spectrum.Beat(im2(0, offset, slope), False, 40.0)
    after = spectrum.Beat(im2(-9, offset, slope), False, 25.0)
    assert calibrate.measured_peak(before, after, -9, COEFFICIENTS) == pytest.approx(expected, abs=2e-3)


def test_floor_limited_record_gives_no_peak():
    before = spectrum.Beat(1e-5 + 0j, False, 40.0)
    after = spectrum.Beat(1e-7 + 0j, True, 12.0)
    with pytest.raises(calibrate.NoFigure, match="over its floor"):
        calibrate.measured_peak(before, after, 6, COEFFICIENTS)


def test_records_at_one_code_give_no_peak():
    before = spectrum.Beat(1e-5 + 0j, False, 40.0)
    with pytest.raises(calibrate.NoFigure, match="no slope"):
        calibrate.measured_peak(before, before, 0, COEFFICIENTS)


# IM2 PHASOR OF A RECORD
def test_beat_phasor_of_a_synthetic_record(tmp_path):
    step = 10e-12
    time = 100e-9 + np.arange(20001) * step
    wanted = {"i": 4e-5 * np.exp(0.7j), "q": 2e-5 * np.exp(-2.1j)}

    def channel(tone, im2_phasor):
        relative = time - time[0]
        signal = tone * (np.cos(2 * math.pi * 25e6 * relative) + np.cos(2 * math.pi * 45e6 * relative))
        signal += abs(im2_phasor) * np.cos(2 * math.pi * 20e6 * relative + np.angle(im2_phasor))
        signal += 1e-9 * np.cos(2 * math.pi * 5e9 * relative)
        return signal

    i, q = channel(0.03, wanted["i"]), channel(0.025, wanted["q"])
    rows = np.column_stack([time, 0.6 + i / 2, 0.6 - i / 2, 0.6 + q / 2, 0.6 - q / 2])
    path = tmp_path / "record.dat"
    np.savetxt(path, rows, header="time v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)", comments="")
    beat_i, beat_q = spectrum.read_beats(path, -40)
    assert beat_i.phasor == pytest.approx(wanted["i"], rel=1e-6)
    assert beat_q.phasor == pytest.approx(wanted["q"], rel=1e-6)
    assert not beat_i.bound and not beat_q.bound
