import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stability  # noqa: E402
from stability import StabilityError  # noqa: E402

FREQUENCY = np.logspace(3, 9, 241)  # the bench's grid, 40 points a decade


def two_pole(gain, pole1, pole2, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def two_pole_answer(gain, pole1, pole2):
    """Unity-gain frequency and phase margin of a two-pole loop, in closed form."""
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2)), unity


# PHASE MARGIN

@pytest.mark.parametrize("gain, pole1, pole2", [(8.0, 0.3e6, 20e6), (100.0, 1e4, 2e6), (10.0, 1e6, 1.5e6)])
def test_two_pole_margin(gain, pole1, pole2):
    margin, unity = stability.phase_margin(FREQUENCY, two_pole(gain, pole1, pole2))
    expected_margin, expected_unity = two_pole_answer(gain, pole1, pole2)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert unity == pytest.approx(expected_unity, rel=0.005)


def test_doubled_gain_moves_the_margin():
    # 100/(1+s/10k)(1+s/2M) crosses at 0.91 MHz with 66.2 deg, twice that at 1.57 MHz with 52.2 deg
    margin, unity = stability.phase_margin(FREQUENCY, two_pole(100.0, 1e4, 2e6))
    doubled, doubled_unity = stability.phase_margin(FREQUENCY, two_pole(200.0, 1e4, 2e6))
    assert margin == pytest.approx(66.16, abs=0.2)
    assert unity == pytest.approx(0.9101e6, rel=0.005)
    assert doubled == pytest.approx(52.19, abs=0.2)
    assert doubled_unity == pytest.approx(1.5723e6, rel=0.005)


def test_swapped_sign_fails():
    with pytest.raises(StabilityError, match="positive"):
        stability.phase_margin(FREQUENCY, -two_pole(8.0, 0.3e6, 20e6))


def test_no_crossing_fails():
    with pytest.raises(StabilityError, match="above unity"):
        stability.phase_margin(FREQUENCY, two_pole(1e6, 1e12, 1e13))
    with pytest.raises(StabilityError, match="not above unity"):
        stability.phase_margin(FREQUENCY, two_pole(0.5, 1e6, 1e7))


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY[:1], two_pole(8.0, 0.3e6, 20e6)[:1]),
    (FREQUENCY, two_pole(8.0, 0.3e6, 20e6)[:-1]),
    (FREQUENCY[::-1], two_pole(8.0, 0.3e6, 20e6)),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, two_pole(8.0, 0.3e6, 20e6))),
])
def test_garbled_input_fails(frequency, gain):
    with pytest.raises(StabilityError):
        stability.phase_margin(frequency, gain)


# LEAST STAGE

def test_least_stage_in_either_order():
    stages = {1: (96.5, 0.48e6), 2: (82.2, 0.56e6), 3: (101.0, 7.7e6)}
    assert stability.least_margin(stages) == (2, 82.2, 0.56e6)
    reverse = dict(reversed(list(stages.items())))
    assert stability.least_margin(reverse) == (2, 82.2, 0.56e6)


def test_least_stage_needs_readings():
    with pytest.raises(StabilityError):
        stability.least_margin({})
    with pytest.raises(StabilityError):
        stability.least_margin({1: (90.0, 1e6), 2: (float("nan"), 1e6)})


# INJECTION

def test_middlebrook_gives_the_loop_gain():
    # amplifier of gain 6, 20 kOhm out of the return side into a 50 kOhm input
    gain, z_return, z_forward = 6.0, 20e3, 50e3
    voltage_ratio = gain + z_return / z_forward
    current_ratio = (1 + gain) * z_forward / z_return
    loop = stability.middlebrook(voltage_ratio, current_ratio)
    assert loop == pytest.approx(gain * z_forward / (z_forward + z_return))


def write_runs(folder, gate, ret, source):
    def table(columns):
        rows = [" ".join(f"{value:.10e}" for value in [f] + [x for c in columns for x in (c[i].real, c[i].imag)])
                for i, f in enumerate(FREQUENCY)]
        return "names\n" + "\n".join(rows) + "\n"
    (folder / "v.dat").write_text(table([gate, -gate, ret, -ret]))
    (folder / "i.dat").write_text(table([source, -source]))


def test_stage_loop_gain_from_runs(tmp_path):
    # one-pole amplifier of gain 8, 20 kOhm out of the return side into a 50 kOhm gate side
    amplifier = two_pole(8.0, 1e6, 1e12)
    z_return, z_forward = 20e3, 50e3
    gate = 1 / (1 + amplifier + z_return / z_forward)
    node = 1 / (1 / z_forward + (1 + amplifier) / z_return)
    write_runs(tmp_path, gate, gate - 1, -node / z_forward)
    frequency, measured = stability.stage_loop_gain(tmp_path / "v.dat", tmp_path / "i.dat")
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(measured, amplifier * z_forward / (z_forward + z_return), rtol=1e-6)


def test_garbled_run_file_fails(tmp_path):
    loop = two_pole(8.0, 1e6, 1e12)
    write_runs(tmp_path, loop, loop, loop)
    text = (tmp_path / "v.dat").read_text().splitlines()
    (tmp_path / "v.dat").write_text("\n".join(text[:5] + [text[5].replace("e", "x", 1)] + text[6:]))
    with pytest.raises(StabilityError):
        stability.stage_loop_gain(tmp_path / "v.dat", tmp_path / "i.dat")
    (tmp_path / "v.dat").write_text("\n".join(line.rsplit(" ", 2)[0] for line in text))
    with pytest.raises(StabilityError):
        stability.stage_loop_gain(tmp_path / "v.dat", tmp_path / "i.dat")
    with pytest.raises(StabilityError):
        stability.stage_loop_gain(tmp_path / "missing.dat", tmp_path / "i.dat")


# NETLIST

TWO_STAGES = """.subckt amp in_p in_n out_p out_n az vn vdd vss
xm1_p o1_n g1_p t1 vss sg13_lv_nmos w=10u l=1u
xm1_n o1_p g1_n t1 vss sg13_lv_nmos w=10u l=1u
xs1_pn g1_p az o1_n vss sg13_lv_nmos w=2u l=0.13u
xs1_nn g1_n az o1_p vss sg13_lv_nmos w=2u l=0.13u
xc2_p g2_p o1_p cap_cmim w=20u l=20u
xc2_n g2_n o1_n cap_cmim w=20u l=20u
xm2_p out_n g2_p t2 vss sg13_lv_nmos w=10u l=1u
xm2_n out_p g2_n t2 vss sg13_lv_nmos w=10u l=1u
xs2_pn out_n az g2_p vss sg13_lv_nmos
+ w=2u l=0.13u
xs2_nn g2_n az out_p vss sg13_lv_nmos w=2u l=0.13u
.ends amp
.subckt other a b vss
xr a b vss rppd w=1u l=10u b=0
.ends other
"""


def test_broken_copy_moves_the_switches():
    name, ports, text, outputs = stability.broken_copy(TWO_STAGES, "amp_broken")
    assert name == "amp"
    assert ports[:4] == ["in_p", "in_n", "out_p", "out_n"]
    assert outputs == {1: ["o1_n", "o1_p"], 2: ["out_n", "out_p"]}
    assert "xs1_pn brk1_p az o1_n vss" in text
    assert "xs2_pn out_n az brk2_p vss" in text
    assert "xm2_p out_n g2_p t2" in text
    assert "vinj2_n g2_n brk2_n dc 0 ac {av2} 180" in text
    assert text.startswith(".subckt amp_broken in_p")


def test_netlist_without_preamp_fails():
    with pytest.raises(StabilityError):
        stability.broken_copy(TWO_STAGES.split(".subckt other")[0].replace("g2_n", "x2_n"), "amp_broken")
