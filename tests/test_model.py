import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model")]

import calibration  # noqa: E402
import draws        # noqa: E402
import noise        # noqa: E402

VA_PARAMETERS = set(re.findall(r"(\w+)\s*=\s*[-0-9.e]+", "\n".join(
    line for line in (ROOT / "model/sapiq.va").read_text().splitlines() if "parameter real" in line)))


@pytest.fixture(scope="module")
def sample():
    devices = draws.mixer_devices(draws.read_netlist(ROOT / "cells/mixer.sp"))
    return draws.draw(7, ["xmixer_i", "xmixer_q"], devices)


# NOISE
def test_noise_repeats_for_a_draw_and_corner():
    _, first = noise.record(5, "tt", 1e-6, 1e-3)
    _, again = noise.record(5, "tt", 1e-6, 1e-3)
    _, other_corner = noise.record(5, "ss_hot", 1e-6, 1e-3)
    _, other_draw = noise.record(6, "tt", 1e-6, 1e-3)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other_corner) and not np.allclose(first, other_draw)


def test_noise_size_and_grid():
    times, values = noise.record(1, "tt", 2e-6, 2e-3)
    assert times[1] - times[0] == pytest.approx(noise.GRID_S)
    assert times[-1] >= 2e-3
    assert np.std(values) == pytest.approx(2e-6, rel=0.1)


@pytest.mark.parametrize("draw, sigma, stop", [(0, 1e-6, 1e-3), (1, -1e-6, 1e-3), (1, 1e-6, 0)])
def test_noise_refuses_bad_input(draw, sigma, stop):
    with pytest.raises(ValueError):
        noise.record(draw, "tt", sigma, stop)


def test_noise_file(tmp_path):
    path = noise.write(tmp_path / "n.txt", 3, "tt", 1e-6, 5e-6)
    rows = [line.split() for line in path.read_text().splitlines()]
    assert len(rows) == 11 and all(len(row) == 2 for row in rows)


def test_noise_record_is_the_files(tmp_path):
    times, values = noise.record(4, "ss_hot", 40e-6, 20e-6)
    rows = np.loadtxt(noise.write(tmp_path / "n.txt", 4, "ss_hot", 40e-6, 20e-6))
    assert np.array_equal(rows[:, 1], values)
    assert rows[:, 0] == pytest.approx(times, rel=1e-6)


# COMPARISON NOISE
SIGMA_V = 40e-6
TAU_S = 0.1e-6


@pytest.fixture(scope="module")
def comparisons():
    return noise.Comparisons(2, "tt", SIGMA_V, 6e-6, TAU_S)


def test_stored_level_is_the_lagged_record(comparisons):
    # Forward Euler from the record's value at zero time, where the deck's operating point puts
    # the store. The last instant lies more than 40 lags in, past where stored() starts.
    step = 0.1e-9
    instants = [0.26e-6, 2.0e-6, 4.73e-6, 5.9e-6]
    times = np.arange(round(instants[-1] / step) + 1) * step
    inputs = np.interp(times, comparisons.times, comparisons.values)
    lagged = np.empty_like(inputs)
    level = inputs[0]
    for number, value in enumerate(inputs):
        lagged[number] = level
        level += step * (value - level) / TAU_S
    for instant in instants:
        assert comparisons.stored(instant) == pytest.approx(lagged[round(instant / step)], abs=1e-4 * SIGMA_V)


def test_comparison_is_latch_less_stored(comparisons):
    for az, latch in [(1.2e-6, 1.25e-6), (3.7105e-6, 4.7155e-6)]:
        expected = np.interp(latch, comparisons.times, comparisons.values) - comparisons.stored(az)
        assert comparisons(az, latch) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("time", [-1e-9, 6e-6 + 1e-9])
def test_noise_outside_the_record_is_refused(comparisons, time):
    with pytest.raises(ValueError):
        comparisons.at(time)
    with pytest.raises(ValueError):
        comparisons(1e-6, time)


# MODEL PARAMETERS
def test_draw_parameters_are_the_models(sample):
    names = set(calibration.draw_parameters(sample))
    assert names <= VA_PARAMETERS, names - VA_PARAMETERS
    # every device of both mixers reaches the model
    assert len(names) == 1 + 2 * (4 * 2 + 4 + 10)


def test_corner_parameters_are_the_models():
    coefficients = {key: float(number) for number, key in enumerate([
        "a_rx_v", "gain_low_vv", "k3_v_per_v3", "blocker_v", "shift_base_v", "shift_switch_delvto_v_per_v",
        "shift_switch_factuo_v", "shift_load_v", "cm_step_v", "load_ohm", "upper_ohm", "unit_ohm", "upper_n_ohm",
        "unit_n_ohm", "trim_beat_re", "trim_beat_im", "load_beat_re", "load_beat_im", "load_current_a"], start=1)}
    sense = {"cm_residual": 0.0, "lpf_tau_s": 1e-6, "preamp_gain": 1e3}
    parameters = calibration.model_parameters(coefficients, sense)
    assert set(parameters) <= VA_PARAMETERS, set(parameters) - VA_PARAMETERS
    assert parameters["k3"] == coefficients["k3_v_per_v3"]
    assert parameters["tau_az"] == calibration.TAU_AZ_S
    assert not {"gain_high", "input_low", "input_high"} & VA_PARAMETERS
    del coefficients["shift_load_v"]
    with pytest.raises(KeyError):
        calibration.model_parameters(coefficients, sense)


def test_logic_case_holds_the_models_coefficients():
    case = tomllib.loads((ROOT / "tests/cases/logic.toml").read_text())
    read = set()

    class Reading(dict):
        def __getitem__(self, key):
            read.add(key)
            return super().__getitem__(key)

    calibration.model_parameters(Reading(case["coefficients"]), case["sense"])
    assert read == set(case["coefficients"])


# MODEL RUN LOG
LOG = """start_iip2_i_1 = 4.2e+01
start_iip2_q_1 = 5.0e+01
start_peak_i_1 = 3.0
start_peak_q_1 = -2.0
start_gain_1 = 2.6e+01
start_iip3_1 = -1.5e+01
start_null_i_1 = 2.8
start_null_q_1 = -2.2
start_peak_fine_i_1 = 3.1
start_peak_fine_q_1 = -1.9
end_iip2_i_1 = 6.1e+01
end_iip2_q_1 = 5.5e+01
end_code_i_1 = 3.0
end_code_q_1 = -1.0
end_cycles_1 = 30123.4
end_done_1 = 1.0
"""


def test_log_read(sample):
    result = calibration.read_log(LOG, [sample])[sample.seed]
    assert result.uncalibrated_dbm == 42.0 and result.calibrated_dbm == 55.0
    assert result.code == {"i": 3, "q": -1} and result.peak == {"i": 3, "q": -2}
    assert result.near_peak and result.done


def test_log_read_takes_the_lower_in_both_orders(sample):
    swapped = LOG.replace("end_iip2_i_1 = 6.1e+01", "end_iip2_i_1 = 5.0e+01").replace(
        "end_iip2_q_1 = 5.5e+01", "end_iip2_q_1 = 6.1e+01")
    assert calibration.read_log(swapped, [sample])[sample.seed].calibrated_dbm == 50.0


def test_log_missing_figure_fails(sample):
    with pytest.raises(SystemExit):
        calibration.read_log(LOG.replace("end_cycles_1 = 30123.4\n", ""), [sample])


# ONSET ERRORS
def test_worse_channels_takes_each_channel_from_its_lower_run(sample):
    low = calibration.read_log(LOG, [sample], -2e-6)[sample.seed]
    high = calibration.read_log(LOG.replace("end_iip2_i_1 = 6.1e+01", "end_iip2_i_1 = 4.9e+01").replace(
        "end_code_i_1 = 3.0", "end_code_i_1 = 5.0").replace("end_cycles_1 = 30123.4", "end_cycles_1 = 31000"),
        [sample], 2e-6)[sample.seed]
    for runs in ([low, high], [high, low]):
        result = calibration.worse_channels(runs)
        assert result.iip2_cal_dbm == {"i": 49.0, "q": 55.0}
        assert result.code == {"i": 5, "q": -1}
        assert result.onset_v["i"] == 2e-6 and result.cycles == 31000


def test_onset_error_reaches_the_model_parameters():
    coefficients = tomllib.loads((ROOT / "tests/cases/logic.toml").read_text())["coefficients"]
    sense = tomllib.loads((ROOT / "tests/cases/logic.toml").read_text())["sense"]
    parameters = calibration.model_parameters(coefficients, sense, -3e-6)
    assert parameters["onset_i"] == parameters["onset_q"] == -3e-6
    assert {"onset_i", "onset_q"} <= VA_PARAMETERS
