import bisect
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import calibration  # noqa: E402
import draws        # noqa: E402
import logic        # noqa: E402
import schedule     # noqa: E402

# eprvcd writes whole nanoseconds
TOLERANCE_NS = 1.0


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    """One draw of the logic case calibrated on the model, with its event record read back."""
    case = tomllib.loads(logic.CASE.read_text())
    devices = draws.mixer_devices(draws.read_netlist(ROOT / "cells/mixer.sp"))
    mixers = draws.instances_of(draws.read_netlist(ROOT / "cells/sapiq.sp"), "sapiq", "mixer")
    sample = draws.draw(case["draws"][0], mixers, devices)
    folder = tmp_path_factory.mktemp("schedule")
    results = calibration.run(folder, "tt", case["coefficients"], case["sense"], [sample], case["noise_sigma_v"],
                              events=True)
    trace = logic.Trace(logic.read_vcd(folder / "events.vcd"), "1")
    failures, decisions = logic.check_draw(trace, calibration.STOP_S * 1e9)
    assert failures == []
    return folder, trace, decisions, results[sample.seed]


def stepped(decisions):
    """A Timing stepped with the comparisons of each decision, and its instants in ns."""
    timing = schedule.Timing()
    az, latch = [], []
    for decision in decisions:
        if decision.rounding == 1:
            timing.held()
        for _ in decision.votes:
            az_s, latch_s = timing.comparison()
            az.append(az_s * 1e9)
            latch.append(latch_s * 1e9)
        timing.decided()
    return timing, az, latch


def half_swing_s(deck, source):
    """Where a source's 0 to 1 V ramp in the deck crosses 0.5 V."""
    found = re.search(rf"^{source} \S+ 0 pwl\(0 0 (\S+) 0 (\S+) 1\)$", deck, re.M)
    assert found, f"{source} not found in the deck"
    return (float(found[1]) + float(found[2])) / 2


def test_clock_and_start_are_the_decks(model_run):
    folder, trace, _, _ = model_run
    deck = (folder / "calibration.sp").read_text()
    assert schedule.CLOCK_S == calibration.CLOCK_S
    assert schedule.START_S == pytest.approx(calibration.START_S + 0.5e-9, abs=1e-15)
    assert schedule.START_S == pytest.approx(half_swing_s(deck, "vstart"), abs=1e-15)
    assert schedule.RING_START_S == pytest.approx(half_swing_s(deck, "vrun"), abs=1e-15)

    # calctrl's start edge, the first rising clock edge after start
    clock = trace.edges("clk", 1)
    edge = clock[bisect.bisect_right(clock, trace.edges("start", 1)[0])]
    assert edge == pytest.approx(schedule.Timing.time(schedule.Timing().start) * 1e9, abs=TOLERANCE_NS)


def test_comparison_instants_are_calctrls(model_run):
    _, trace, decisions, _ = model_run
    counts = [len(decision.votes) for decision in decisions if not decision.rounding]
    assert len(counts) == 12 and max(counts) > schedule.MAJORITY
    assert [decision.rounding for decision in decisions].count(1) == 2
    counts = [len(decision.votes) for decision in decisions]
    timing, az, latch = stepped(decisions)

    az_falls = trace.edges("az", 0)
    clock = trace.edges("clk", 1)
    # calctrl samples cmp on the clock edge on which it lowers blk_en
    samples = [clock[bisect.bisect_left(clock, fall) - 1] for fall in trace.edges("blk", 0)]
    assert len(az_falls) == len(samples) == sum(counts)
    assert az_falls == pytest.approx(az, abs=TOLERANCE_NS)
    assert samples == pytest.approx(latch, abs=TOLERANCE_NS)


def test_cycles_are_the_models(model_run):
    _, _, decisions, result = model_run
    timing, _, _ = stepped(decisions)
    assert timing.cycles == pytest.approx(result.cycles, abs=0.5)


# ROUNDING STEP
def test_rounding_comparisons_follow_bit_0_on_its_code():
    timing = schedule.Timing()
    for _ in range(schedule.MAJORITY):
        timing.comparison()
    timing.decided()
    timing.held()
    votes = iter([0.5, -0.5, 0.5, -0.5, -0.5, 0.5])
    instants = []

    def noise(az_s, latch_s):
        instants.append((az_s, latch_s))
        return next(votes)

    last = timing.last_latch
    assert schedule.pooled(0.0, 1, noise, timing) == 2
    assert schedule.pooled(0.0, 0, noise, timing) == 2
    assert len(instants) == 2 * schedule.ROUNDING
    assert instants[0][0] == pytest.approx(schedule.Timing.time(last + schedule.WAIT_AZ))
    gap = instants[schedule.ROUNDING][0] - instants[schedule.ROUNDING - 1][1]
    assert gap == pytest.approx((schedule.WAIT_CODE + schedule.WAIT_AZ) * schedule.CLOCK_S)
    assert timing.next_az == timing.last_latch + schedule.WAIT_CODE + schedule.WAIT_AZ


def test_code_wait_keeps_az_high_25_us():
    # on transistors az must stay high 25 us after a code change (doc/notes/sense-path.md)
    assert schedule.WAIT_CODE + schedule.WAIT_AZ >= round(25e-6 / schedule.CLOCK_S)


@pytest.mark.parametrize("step", ["held", "pooled"])
def test_garbled_rounding_input_fails(step):
    timing = schedule.Timing()
    with pytest.raises(ValueError):
        if step == "held":
            timing.held()
        else:
            schedule.pooled(float("nan"), 0, lambda az_s, latch_s: 0.0, timing)
