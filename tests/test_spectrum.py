import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "spectrum.py"
sys.path.insert(0, str(ROOT / "benches"))

import spectrum  # noqa: E402

START = 200e-9
STEP = 10e-12
ROWS = 20001
COMMON = 0.6
NAMES = ["time", "v(bb_ip)", "v(bb_in)", "v(bb_qp)", "v(bb_qn)"]

# Tones and mixing products of 25 and 45 MHz up to third order, written out in full.
PRODUCTS_MHZ = {5, 20, 25, 45, 50, 65, 70, 75, 90, 95, 115, 135}

RX_SETTINGS = {"pin_dbm": -40, "source_ohm": 100, "record_ns": 200}
BOUND_MARGIN = 20.0
TWOTONE_SETTINGS = {"pin_dbm": -40, "pin_high_dbm": -30, "source_ohm": 100, "record_ns": 200}


# SIGNALS

def sample_times(rows=ROWS, step=STEP, start=START):
    return start + step * np.arange(rows)


def cosine(time, amplitude, freq_mhz, degrees=0.0):
    return amplitude * np.cos(2 * np.pi * freq_mhz * 1e6 * time + np.radians(degrees))


def floor_comb(time, low, high, seed):
    """95 free bins from 5 MHz to 1 GHz at amplitude low and the other 93 at high, random phases,
    so the median lies on low only if the 12 tone and product bins are left out. The 10 free bins
    up to 100 MHz are all low."""
    free = [freq for freq in range(5, 1001, 5) if freq not in PRODUCTS_MHZ]
    assert len(free) == 188
    rng = np.random.default_rng(seed)
    near = [freq for freq in free if freq <= 100]
    order = near + list(rng.permutation([freq for freq in free if freq > 100]))
    phases = rng.uniform(0, 360, len(free))
    signal = np.zeros_like(time)
    for rank, (freq, phase) in enumerate(zip(order, phases)):
        signal += cosine(time, low if rank < 95 else high, freq, phase)
    return signal


def two_tone_signal(time, tone=0.02, im2=2e-5, im3=2e-4, seed=1, f1=25, f2=45):
    signal = (cosine(time, tone, f1, 10) + cosine(time, tone, f2, 75)
              + cosine(time, im2, 20, 40) + cosine(time, im3, 5, 200)
              + floor_comb(time, 1e-7, 1e-6, seed))
    for freq in PRODUCTS_MHZ - {5, 20, 25, 45}:
        signal += cosine(time, 1e-5, freq, freq)
    # A large sum product far above the floor band must not count as a tone.
    return signal + cosine(time, 0.05, 4825, 0)


def record_spectrum(signal):
    return spectrum.coherent_spectrum(signal[:ROWS - 1], 200.0)


# FILES

def baseband_columns(time, i, q):
    return {"time": time, "v(bb_ip)": COMMON + i / 2, "v(bb_in)": COMMON - i / 2,
            "v(bb_qp)": COMMON + q / 2, "v(bb_qn)": COMMON - q / 2}


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(handle, data, fmt="% .8e", delimiter=" ")


def write_settings(path, settings):
    with open(path, "w") as handle:
        for key, value in settings.items():
            handle.write(f"{key} = {value}\n")


def make_rx(folder, i_amplitude=0.02, q_amplitude=0.025, q_degrees=90.0, tone_mhz=25,
            start=START, settings=None):
    time = sample_times(start=start)
    i = cosine(time, i_amplitude, tone_mhz)
    q = cosine(time, q_amplitude, tone_mhz, q_degrees)
    write_wrdata(folder / "rx.dat", baseband_columns(time, i, q))
    write_settings(folder / "rx.set", RX_SETTINGS if settings is None else settings)


def make_twotone(folder, i=None, q=None, compress_i=0.05, compress_q=0.06, settings=None):
    time = sample_times()
    i = two_tone_signal(time, seed=1) if i is None else i
    q = two_tone_signal(time, im2=4e-5, im3=1e-4, seed=2) if q is None else q
    write_wrdata(folder / "twotone.dat", baseband_columns(time, i, q))
    write_wrdata(folder / "compress.dat", baseband_columns(
        time, cosine(time, compress_i, 25, 30), cosine(time, compress_q, 25, 120)))
    write_settings(folder / "twotone.set", TWOTONE_SETTINGS if settings is None else settings)


def run_cli(bench, folder, environment=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    env.update(environment or {})
    return subprocess.run([sys.executable, str(SCRIPT), bench], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, sign, number = line.partition(" = ")
        assert sign, line
        values[name] = float(number)
    return values


def replace_line(path, number, text):
    lines = Path(path).read_text().splitlines(keepends=True)
    lines[number] = text
    Path(path).write_text("".join(lines))


# GAIN AND IMAGE REJECTION

def test_available_voltage_and_gain():
    assert spectrum.available_peak_volts(-40, 100) == pytest.approx(4.47214e-3, rel=1e-5)
    assert spectrum.conversion_gain_db(0.02, -40, 100) == pytest.approx(13.0103, abs=0.005)
    assert spectrum.conversion_gain_db(0.05, -30, 100) == pytest.approx(10.9691, abs=0.005)


def test_amplitude_of_a_bin():
    time = sample_times()
    signal = cosine(time, 0.3, 25, 33) + cosine(time, 0.01, 45) + 0.7
    result = record_spectrum(signal)
    assert result.amplitude(25e6) == pytest.approx(0.3, rel=1e-9)
    assert result.amplitude(45e6) == pytest.approx(0.01, rel=1e-9)
    assert result.amplitude(0) == pytest.approx(0.7, rel=1e-9)
    assert result.level_db(25e6) == pytest.approx(-10.4576, abs=0.005)


@pytest.mark.parametrize("i_amplitude, q_amplitude", [(0.02, 0.025), (0.025, 0.02)])
def test_rx_gain_takes_the_lower_channel(tmp_path, i_amplitude, q_amplitude):
    make_rx(tmp_path, i_amplitude, q_amplitude)
    values = figures(run_cli("rx", tmp_path))
    assert set(values) == {"gain_i_db", "gain_q_db", "gain_db", "irr_db"}
    gains = {0.02: 13.0103, 0.025: 14.9485}
    assert values["gain_i_db"] == pytest.approx(gains[i_amplitude], abs=0.01)
    assert values["gain_q_db"] == pytest.approx(gains[q_amplitude], abs=0.01)
    assert values["gain_db"] == pytest.approx(13.0103, abs=0.01)
    # 20 log10((1 + g) / (1 - g)) for a gain ratio g of 1.25 or 0.8
    assert values["irr_db"] == pytest.approx(19.0849, abs=0.01)


def test_rx_swapped_channels_give_negative_rejection(tmp_path):
    make_rx(tmp_path, 0.02, 0.025, q_degrees=-90.0, start=317.5e-9)
    values = figures(run_cli("rx", tmp_path))
    assert values["irr_db"] == pytest.approx(-19.0849, abs=0.01)


def test_image_rejection_of_a_phase_error():
    time = sample_times()
    i = record_spectrum(cosine(time, 0.02, 25, 17))
    q = record_spectrum(cosine(time, 0.02, 25, 17 + 92))
    # 20 log10(cot 1 degree)
    assert spectrum.image_rejection_db(i.phasor(25e6), q.phasor(25e6)) == pytest.approx(35.1616, abs=0.01)
    assert spectrum.image_rejection_db(q.phasor(25e6), i.phasor(25e6)) == pytest.approx(-35.1616, abs=0.01)


def test_rx_tone_elsewhere_is_rejected(tmp_path):
    make_rx(tmp_path, tone_mhz=30)
    result = run_cli("rx", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "30 MHz" in result.stderr


# INTERCEPTS

def test_mixing_products():
    found = spectrum.mixing_products([25e6, 45e6], 3)
    assert sorted(round(freq / 1e6) for freq in found) == sorted(PRODUCTS_MHZ)


def test_two_tone_intercepts_and_floor():
    result = spectrum.two_tone(record_spectrum(two_tone_signal(sample_times())), -40, 25e6, 45e6)
    assert result.iip2.dbm == pytest.approx(20.0, abs=0.01)
    assert result.iip3.dbm == pytest.approx(-20.0, abs=0.01)
    assert result.floor_db == pytest.approx(-140.0, abs=0.01)
    assert result.iip2.margin_db == pytest.approx(46.0206, abs=0.01)
    assert result.iip3.margin_db == pytest.approx(66.0206, abs=0.01)
    assert not result.iip2.bound and not result.iip3.bound


def test_floor_of_white_noise():
    time = sample_times()
    rng = np.random.default_rng(7)
    sigma = 1e-3
    signal = cosine(time, 0.1, 25) + cosine(time, 0.1, 45) + rng.normal(0, sigma, len(time))
    floor = spectrum.numerical_floor_db(record_spectrum(signal), [25e6, 45e6])
    # Each bin's power is exponential with mean 4 sigma^2 / N, whose median is ln 2 of the mean.
    assert floor == pytest.approx(10 * math.log10(4 * math.log(2) * sigma ** 2 / 20000), abs=1.0)


@pytest.mark.parametrize("margin, bound, iip2", [(21.0, False, 19.0), (19.0, True, 20.0)])
def test_iip2_floor_bound(margin, bound, iip2):
    time = sample_times()
    comb = sum(cosine(time, 1e-6, freq) for freq in range(5, 1001, 5) if freq not in PRODUCTS_MHZ)
    im2 = 1e-6 * 10 ** (margin / 20)
    signal = cosine(time, 0.01, 25) + cosine(time, 0.01, 45) + cosine(time, im2, 20) + cosine(time, 1e-3, 5) + comb
    result = spectrum.two_tone(record_spectrum(signal), -40, 25e6, 45e6)
    assert result.floor_db == pytest.approx(-120.0, abs=0.01)
    assert result.iip2.margin_db == pytest.approx(margin, abs=0.01)
    assert result.iip2.bound is bound
    assert result.iip2.dbm == pytest.approx(iip2, abs=0.01)
    assert result.iip3.bound is False


@pytest.mark.parametrize("margin, bound, iip3", [(21.0, False, -10.5), (19.0, True, -10.0)])
def test_iip3_floor_bound(margin, bound, iip3):
    time = sample_times()
    comb = sum(cosine(time, 1e-6, freq) for freq in range(5, 1001, 5) if freq not in PRODUCTS_MHZ)
    im3 = 1e-6 * 10 ** (margin / 20)
    signal = cosine(time, 0.01, 25) + cosine(time, 0.01, 45) + cosine(time, 1e-3, 20) + cosine(time, im3, 5) + comb
    result = spectrum.two_tone(record_spectrum(signal), -40, 25e6, 45e6)
    assert result.iip3.margin_db == pytest.approx(margin, abs=0.01)
    assert result.iip3.bound is bound
    assert result.iip3.dbm == pytest.approx(iip3, abs=0.01)
    assert result.iip2.bound is False


def split_comb(time, near, far):
    """Every free bin up to 100 MHz at amplitude near, and every one above at far."""
    free = [freq for freq in range(5, 1001, 5) if freq not in PRODUCTS_MHZ]
    return sum(cosine(time, near if freq <= 100 else far, freq, 3 * freq) for freq in free)


@pytest.mark.parametrize("near, far, floor", [(1e-6, 1e-8, -120.0), (1e-8, 1e-6, -120.0), (1e-7, 1e-7, -140.0)],
                         ids=["near-dc", "whole-band", "flat"])
@pytest.mark.parametrize("margin, bound", [(21.0, False), (19.0, True)])
def test_products_are_held_to_the_higher_floor(near, far, floor, margin, bound):
    time = sample_times()
    im2 = 10 ** ((floor + margin) / 20)
    signal = (cosine(time, 0.01, 25) + cosine(time, 0.01, 45) + cosine(time, im2, 20)
              + cosine(time, 1e-3, 5) + split_comb(time, near, far))
    result = spectrum.two_tone(record_spectrum(signal), -40, 25e6, 45e6)
    assert result.floor_db == pytest.approx(floor, abs=0.01)
    assert result.iip2.margin_db == pytest.approx(margin, abs=0.01)
    assert result.iip2.bound is bound
    used = floor + (BOUND_MARGIN if bound else margin)
    assert result.iip2.dbm == pytest.approx(-40 + (-40 - used), abs=0.01)


def test_fifth_order_products_next_to_dc_are_not_floor():
    # 15, 55 and 85 MHz are fifth-order products of 25 and 45 MHz, and 30, 40 and 100 MHz fourth-order
    time = sample_times()
    products = sum(cosine(time, 1e-6, freq, freq) for freq in (15, 30, 40, 55, 85, 100))
    signal = (cosine(time, 0.01, 25) + cosine(time, 0.01, 45) + cosine(time, 1e-5, 20)
              + cosine(time, 1e-3, 5) + products + split_comb(time, 1e-8, 1e-8))
    result = spectrum.two_tone(record_spectrum(signal), -40, 25e6, 45e6)
    assert result.floor_db == pytest.approx(-160.0, abs=0.01)
    assert result.iip2.bound is False


def test_intercept_rule():
    exact = spectrum.intercept(-40, -40, -100, -130, 2)
    assert (exact.dbm, exact.bound) == (pytest.approx(20.0), False)
    bound = spectrum.intercept(-40, -40, -100, -110, 3)
    assert (bound.dbm, bound.bound) == (pytest.approx(-15.0), True)


def test_worse_intercept_in_both_orders():
    low = spectrum.Intercept(12.0, False, 40.0, "I")
    high = spectrum.Intercept(30.0, True, 5.0, "Q")
    assert spectrum.worse_intercept(low, high) is low
    assert spectrum.worse_intercept(high, low) is low
    exact = spectrum.Intercept(30.0, False, 40.0, "I")
    assert spectrum.worse_intercept(high, exact) is exact
    assert spectrum.worse_intercept(exact, high) is exact


TWOTONE_FIGURES = {
    "iip2_i_dbm", "iip2_q_dbm", "iip2_dbm", "iip2_bound",
    "iip3_i_dbm", "iip3_q_dbm", "iip3_dbm", "iip3_bound",
    "floor_i_db", "floor_q_db", "floor_db", "im2_above_floor_db", "im3_above_floor_db",
    "compression_i_db", "compression_q_db", "compression_db",
}


@pytest.mark.parametrize("swap", [False, True])
def test_twotone_takes_the_worse_channel(tmp_path, swap):
    time = sample_times()
    first = two_tone_signal(time, seed=1)
    second = two_tone_signal(time, im2=4e-5, im3=1e-4, seed=2)
    if swap:
        make_twotone(tmp_path, i=second, q=first, compress_i=0.06, compress_q=0.05)
    else:
        make_twotone(tmp_path, i=first, q=second, compress_i=0.05, compress_q=0.06)
    values = figures(run_cli("twotone", tmp_path))
    assert set(values) == TWOTONE_FIGURES

    first_name, second_name = ("q", "i") if swap else ("i", "q")
    assert values[f"iip2_{first_name}_dbm"] == pytest.approx(20.0, abs=0.01)
    assert values[f"iip2_{second_name}_dbm"] == pytest.approx(13.9794, abs=0.01)
    assert values[f"iip3_{first_name}_dbm"] == pytest.approx(-20.0, abs=0.01)
    assert values[f"iip3_{second_name}_dbm"] == pytest.approx(-16.9897, abs=0.01)
    assert values["iip2_dbm"] == pytest.approx(13.9794, abs=0.01)
    assert values["iip3_dbm"] == pytest.approx(-20.0, abs=0.01)
    assert values["iip2_bound"] == 0 and values["iip3_bound"] == 0
    assert values["floor_db"] == pytest.approx(-140.0, abs=0.01)
    assert values["im2_above_floor_db"] == pytest.approx(52.0412, abs=0.01)
    assert values["im3_above_floor_db"] == pytest.approx(66.0206, abs=0.01)

    assert values[f"compression_{first_name}_db"] == pytest.approx(2.0412, abs=0.01)
    assert values[f"compression_{second_name}_db"] == pytest.approx(0.4576, abs=0.01)
    assert values["compression_db"] == pytest.approx(2.0412, abs=0.01)


def test_twotone_floor_limited_flag(tmp_path):
    time = sample_times()
    comb = sum(cosine(time, 1e-6, freq) for freq in range(5, 1001, 5) if freq not in PRODUCTS_MHZ)
    quiet = cosine(time, 0.01, 25) + cosine(time, 0.01, 45) + cosine(time, 1e-6, 20) + cosine(time, 1e-3, 5) + comb
    make_twotone(tmp_path, i=quiet, q=quiet, compress_i=0.0316, compress_q=0.0316)
    values = figures(run_cli("twotone", tmp_path))
    assert values["iip2_bound"] == 1
    assert values["iip2_dbm"] == pytest.approx(20.0, abs=0.01)
    assert values["im2_above_floor_db"] == pytest.approx(0.0, abs=0.01)
    assert values["iip3_bound"] == 0
    assert values["iip3_dbm"] == pytest.approx(-30.0, abs=0.01)


# REJECTED MEASUREMENTS

def test_swapped_tones_are_rejected():
    result = record_spectrum(two_tone_signal(sample_times()))
    with pytest.raises(spectrum.MeasureError, match="swapped"):
        spectrum.two_tone(result, -40, 45e6, 25e6)


def test_swapped_tones_are_rejected_by_the_command(tmp_path):
    make_twotone(tmp_path, settings={**TWOTONE_SETTINGS, "f1_mhz": 45, "f2_mhz": 25})
    result = run_cli("twotone", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "swapped" in result.stderr


def test_tones_away_from_the_settings_are_rejected(tmp_path):
    time = sample_times()
    moved = two_tone_signal(time, f1=30)
    make_twotone(tmp_path, i=moved, q=moved)
    result = run_cli("twotone", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "strongest bins" in result.stderr


def test_unequal_tones_are_rejected():
    time = sample_times()
    signal = two_tone_signal(time) + cosine(time, 0.02 * (10 ** (2 / 20) - 1), 45, 75)
    with pytest.raises(spectrum.MeasureError, match="differ by 2.00 dB"):
        spectrum.two_tone(record_spectrum(signal), -40)


def test_missing_tone_is_rejected():
    time = sample_times()
    signal = cosine(time, 0.02, 25) + floor_comb(time, 1e-7, 1e-6, 3)
    with pytest.raises(spectrum.MeasureError):
        spectrum.two_tone(record_spectrum(signal), -40)


def test_missing_bins_are_rejected():
    result = record_spectrum(two_tone_signal(sample_times()))
    with pytest.raises(spectrum.MeasureError, match="no bin"):
        result.bin(60e9)
    with pytest.raises(spectrum.MeasureError, match="bin grid"):
        spectrum.two_tone(result, -40, 25e6, 47.5e6)
    with pytest.raises(spectrum.MeasureError, match="DC"):
        spectrum.two_tone(result, -40, 25e6, 50e6)

    # 200 ns in 20 ns steps has its Nyquist bin at 25 MHz, so 45 MHz is missing.
    coarse_time = np.arange(10) * 20e-9
    coarse = spectrum.coherent_spectrum(cosine(coarse_time, 0.02, 25) + cosine(coarse_time, 0.02, 45), 200.0)
    with pytest.raises(spectrum.MeasureError, match="no bin at 45 MHz"):
        spectrum.two_tone(coarse, -40, 25e6, 45e6)


def jittered_times():
    time = sample_times()
    time[5000] += 0.5e-12
    return time


@pytest.mark.parametrize("time, message", [
    (sample_times(rows=15001), "15001 samples"),
    (sample_times(rows=20002), "20002 samples"),
    (sample_times(rows=10001, step=20e-12), "10001 samples"),
    (sample_times(step=10.001e-12), "spans"),
    (jittered_times(), "non-uniform"),
], ids=["short", "long", "coarse", "stretched", "jitter"])
def test_wrong_window_is_rejected(time, message):
    signal = cosine(time, 0.02, 25)
    with pytest.raises(spectrum.MeasureError, match=message):
        spectrum.coherent_record(time, [signal])


def test_record_keeps_all_but_the_last_sample():
    time = sample_times(start=0.0)
    (signal,) = spectrum.coherent_record(time, [np.arange(ROWS, dtype=float)])
    assert len(signal) == 20000 and signal[-1] == 19999


def test_drift_is_taken_out_exactly():
    time = sample_times()
    periodic = two_tone_signal(time)
    drift = 3e-5 * (time - time[0]) / 200e-9 + 1e-3
    level = spectrum.remove_drift(periodic + drift)
    assert np.max(np.abs(level - periodic - 1e-3)) < 1e-12
    (kept,) = spectrum.coherent_record(time, [periodic + drift], detrend=True)
    assert len(kept) == 20000
    assert np.max(np.abs(kept - periodic[:20000] - 1e-3)) < 1e-12


def test_drift_needs_two_samples():
    with pytest.raises(spectrum.MeasureError, match="two samples"):
        spectrum.remove_drift([0.5])


def test_drift_left_in_spreads_over_the_bins():
    time = sample_times()
    drifting = two_tone_signal(time) + 1e-4 * (time - time[0]) / 200e-9
    plain = spectrum.two_tone(record_spectrum(drifting), -40, 25e6, 45e6)
    # A 100 uV ramp leaks 100 uV / (pi k) into bin k: 8 uV at 20 MHz, against an IM2 of 20 uV.
    assert plain.floor_db > -140.0 + 15
    assert abs(plain.iip2.dbm - 20.0) > 1.0


@pytest.mark.parametrize("drift_i, drift_q", [(1e-4, -3e-5), (-2e-5, 2e-4)])
def test_twotone_ignores_a_settling_drift(tmp_path, drift_i, drift_q):
    time = sample_times()
    ramp = (time - time[0]) / 200e-9
    i = two_tone_signal(time, seed=1) + drift_i * ramp
    q = two_tone_signal(time, im2=4e-5, im3=1e-4, seed=2) + drift_q * ramp
    make_twotone(tmp_path, i=i, q=q)
    values = figures(run_cli("twotone", tmp_path))
    assert values["iip2_i_dbm"] == pytest.approx(20.0, abs=0.01)
    assert values["iip2_q_dbm"] == pytest.approx(13.9794, abs=0.01)
    assert values["iip3_i_dbm"] == pytest.approx(-20.0, abs=0.01)
    assert values["iip3_q_dbm"] == pytest.approx(-16.9897, abs=0.01)
    assert values["floor_db"] == pytest.approx(-140.0, abs=0.01)
    assert values["im2_above_floor_db"] == pytest.approx(52.0412, abs=0.01)


def test_window_from_the_settings_is_checked(tmp_path):
    make_rx(tmp_path)
    write_settings(tmp_path / "rx.set", {**RX_SETTINGS, "record_ns": 150})
    result = run_cli("rx", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "150 ns" in result.stderr


def test_window_not_on_the_tone_grid_is_rejected(tmp_path):
    time = sample_times(rows=10001)
    i = cosine(time, 0.02, 25)
    q = cosine(time, 0.02, 25, 90)
    write_wrdata(tmp_path / "rx.dat", baseband_columns(time, i, q))
    write_settings(tmp_path / "rx.set", {**RX_SETTINGS, "record_ns": 100})
    result = run_cli("rx", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "bin grid" in result.stderr


# FILE ERRORS

@pytest.fixture
def rx_file(tmp_path):
    make_rx(tmp_path)
    return tmp_path / "rx.dat"


def test_columns_found_by_name(tmp_path):
    time = sample_times()
    columns = baseband_columns(time, cosine(time, 0.02, 25), cosine(time, 0.025, 25, 90))
    reordered = {"v(bb_qn)": columns["v(bb_qn)"], "time": time, "bb_ip": columns["v(bb_ip)"],
                 "V(BB_QP)": columns["v(bb_qp)"], "v(bb_in)": columns["v(bb_in)"]}
    write_wrdata(tmp_path / "rx.dat", reordered)
    write_settings(tmp_path / "rx.set", RX_SETTINGS)
    values = figures(run_cli("rx", tmp_path))
    assert values["gain_i_db"] == pytest.approx(13.0103, abs=0.01)
    assert values["irr_db"] == pytest.approx(19.0849, abs=0.01)


def test_missing_file(tmp_path):
    with pytest.raises(spectrum.MeasureError, match="cannot read"):
        spectrum.read_wrdata(tmp_path / "absent.dat")
    with pytest.raises(spectrum.MeasureError, match="cannot read"):
        spectrum.read_settings(tmp_path / "absent.set")


def test_missing_column(tmp_path):
    time = sample_times()
    columns = baseband_columns(time, cosine(time, 0.02, 25), cosine(time, 0.02, 25, 90))
    del columns["v(bb_qn)"]
    write_wrdata(tmp_path / "rx.dat", columns)
    with pytest.raises(spectrum.MeasureError, match="no column bb_qn"):
        spectrum.read_iq(tmp_path / "rx.dat")


@pytest.mark.parametrize("line, text, message", [
    (1200, " 2.11990000e-07  6.1e-01 5.9e-01x 6.0e-01 6.0e-01\n", ":1201: not a number"),
    (1200, " 2.11990000e-07  6.1e-01 5.9e-01 6.0e-01\n", ":1201: 4 fields"),
    (1200, " 2.11990000e-07  6.1e-01 nan 6.0e-01 6.0e-01\n", ":1201: value is not finite"),
    (0, " 2.00000000e-07  6.1e-01 5.9e-01 6.0e-01 6.0e-01\n", "no header"),
    (0, " time v(bb_ip) v(bb_in) time v(bb_qp)\n", "repeats"),
], ids=["token", "short-row", "nan", "no-header", "repeated-name"])
def test_garbled_data(rx_file, line, text, message):
    replace_line(rx_file, line, text)
    with pytest.raises(spectrum.MeasureError, match=message):
        spectrum.read_wrdata(rx_file)


def test_empty_data(tmp_path):
    (tmp_path / "empty.dat").write_text("\n")
    with pytest.raises(spectrum.MeasureError, match="empty"):
        spectrum.read_wrdata(tmp_path / "empty.dat")
    (tmp_path / "header.dat").write_text(" time v(bb_ip)\n")
    with pytest.raises(spectrum.MeasureError, match="no data rows"):
        spectrum.read_wrdata(tmp_path / "header.dat")


@pytest.mark.parametrize("text, message", [
    ("pin_dbm = -40\nsource_ohm = 100\n", "missing setting record_ns"),
    ("pin_dbm = -40\nsource_ohm = 100\nrecord_ns = 200ns\n", "record_ns is not a number"),
    ("pin_dbm = -40\nsource_ohm 100\nrecord_ns = 200\n", ":2: expected 'key = value'"),
    ("pin_dbm = -40\npin_dbm = -30\nsource_ohm = 100\nrecord_ns = 200\n", "set twice"),
], ids=["missing", "unit", "no-sign", "twice"])
def test_bad_settings(tmp_path, text, message):
    make_rx(tmp_path)
    (tmp_path / "rx.set").write_text(text)
    result = run_cli("rx", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr


def test_settings_comments_and_blank_lines(tmp_path):
    make_rx(tmp_path)
    (tmp_path / "rx.set").write_text("* rx bench\n\npin_dbm = -40\nsource_ohm=100\n  record_ns = 2e2\n")
    values = figures(run_cli("rx", tmp_path))
    assert values["gain_db"] == pytest.approx(13.0103, abs=0.01)


def break_garbled(folder):
    replace_line(folder / "twotone.dat", 777, " 2.07760000e-07  6.1e-01 5.9e-01 6.0e-01 six\n")


def break_column(folder):
    text = (folder / "compress.dat").read_text().replace("v(bb_in)", "v(bb_xn)", 1)
    (folder / "compress.dat").write_text(text)


def break_compress(folder):
    (folder / "compress.dat").unlink()


def break_setting(folder):
    write_settings(folder / "twotone.set", {**RX_SETTINGS})


@pytest.mark.parametrize("breaker, message", [
    (break_garbled, "twotone.dat:778: not a number: 'six'"),
    (break_column, "no column bb_in"),
    (break_compress, "compress.dat: cannot read"),
    (break_setting, "missing setting pin_high_dbm"),
], ids=["garbled", "column", "file", "setting"])
def test_twotone_command_fails_cleanly(tmp_path, breaker, message):
    make_twotone(tmp_path)
    breaker(tmp_path)
    result = run_cli("twotone", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_rx_command_without_data(tmp_path):
    write_settings(tmp_path / "rx.set", RX_SETTINGS)
    result = run_cli("rx", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "rx.dat: cannot read" in result.stderr


def test_command_without_folder():
    result = run_cli("rx", None)
    assert result.returncode != 0 and result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_command_with_unknown_bench(tmp_path):
    result = run_cli("sparam", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "usage" in result.stderr
