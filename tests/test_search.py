import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import schedule    # noqa: E402
import trimsearch  # noqa: E402

LSB_V = 28e-6


class LinearMixers:
    """Shift that falls by one LSB per code step towards the n load, for each mixer on its own."""

    def __init__(self, null_i, null_q):
        self.null = {"i": null_i, "q": null_q}
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return {channel: (trimsearch.signed(trial) - self.null[channel]) * LSB_V
                for channel, trial in zip("iq", code)}


class Pattern:
    """Noise that takes its values in turn from a list, then stays at zero, and keeps every instant asked."""

    def __init__(self, values_v=()):
        self.values = list(values_v)
        self.instants = []

    def __call__(self, az_s, latch_s):
        self.instants.append((az_s, latch_s))
        count = len(self.instants)
        return self.values[count - 1] if count <= len(self.values) else 0.0


def stepped(counts):
    """A Timing stepped through comparisons, a count for each decision or a pair of counts for a
    rounding step, and the instants it gave."""
    timing = schedule.Timing()
    instants = []
    for count in counts:
        if isinstance(count, tuple):
            timing.held()
        for group in count if isinstance(count, tuple) else (count,):
            instants += [timing.comparison() for _ in range(group)]
            timing.decided()
    return timing, instants


ROUNDED = 2 * schedule.ROUNDING


# NOISE-FREE SEARCH
@pytest.mark.parametrize("null_i, null_q, code_i, code_q", [
    (-8.6, 3.4, (1, 8), (0, 3)),
    (3.4, -8.6, (0, 3), (1, 8)),
    (-30.5, 30.5, (1, 30), (0, 30)),
    (0.5, -0.5, (0, 0), (1, 0)),
])
def test_search_lands_within_one_step_of_the_null(null_i, null_q, code_i, code_q):
    mixers = LinearMixers(null_i, null_q)
    found = trimsearch.search(mixers, 0.0, Pattern())
    assert found.code == {"i": code_i, "q": code_q}
    assert abs(trimsearch.signed(code_i) - null_i) <= 1 and abs(trimsearch.signed(code_q) - null_q) <= 1
    # the rounding step's codes were visited as trials already
    assert found.runs == len(mixers.codes) == 6
    assert found.comparisons == {"i": 6 * schedule.MAJORITY + ROUNDED, "q": 6 * schedule.MAJORITY + ROUNDED}


def test_search_respects_the_sense_offset():
    # a null at -0.2 LSB reads as positive against a zero offset, negative with half an LSB taken off
    assert trimsearch.search(LinearMixers(-0.2, 0.0), 0.0, Pattern()).code["i"][0] == 1
    assert trimsearch.search(LinearMixers(-0.2, 0.0), -0.5 * LSB_V, Pattern()).code["i"][0] == 0
    assert trimsearch.search(LinearMixers(0.0, 0.2), 0.5 * LSB_V, Pattern()).code["q"][0] == 1


def test_onset_error_moves_its_own_channel_alone():
    # the same nulls as above, with the half LSB as the onset's error of one channel
    mixers = LinearMixers(-0.2, 0.2)
    assert trimsearch.search(mixers, 0.0, Pattern()).code == {"i": (1, 0), "q": (0, 0)}
    found = trimsearch.search(mixers, 0.0, Pattern(), onset_v={"i": -0.5 * LSB_V, "q": 0.0})
    assert found.code == {"i": (0, 0), "q": (0, 0)}
    found = trimsearch.search(mixers, 0.0, Pattern(), onset_v={"i": 0.0, "q": 0.5 * LSB_V})
    assert found.code == {"i": (1, 0), "q": (1, 0)}
    found = trimsearch.search(mixers, 0.0, Pattern(), onset_v={"i": -0.5 * LSB_V, "q": 0.5 * LSB_V})
    assert found.code == {"i": (0, 0), "q": (1, 0)}


# NOISY SEARCH
@pytest.mark.parametrize("last, code_i", [(1, (1, 0)), (-1, (0, 0))])
def test_close_sign_goes_to_a_seventh_comparison(last, code_i):
    # +-1 LSB on a shift of 0.2 LSB gives three votes each way, so the seventh decides the sign
    noise = Pattern([LSB_V, -LSB_V] * 3 + [last * LSB_V])
    found = trimsearch.search(LinearMixers(-0.2, 3.4), 0.0, noise)
    assert found.code == {"i": code_i, "q": (0, 3)}
    assert found.comparisons == {"i": schedule.VOTES + 5 * schedule.MAJORITY + ROUNDED,
                                 "q": 6 * schedule.MAJORITY + ROUNDED}
    assert found.runs == 6


@pytest.mark.parametrize("flipped, noise_v, code_q, extra", [
    (0, -3 * LSB_V, (0, 0), [(0, 16), (0, 8), (0, 4), (0, 2), (0, 1)]),
    (4, -2 * LSB_V, (1, 2), [(1, 1)]),
])
def test_q_off_its_guess_path_is_measured_at_the_frozen_i(flipped, noise_v, code_q, extra):
    # I's last trial (0, 3) is dropped, so its frozen code differs from the code of its last run.
    # Q's noise-free guess ends at (1, 2); the noise turns one of Q's decisions the other way. In
    # the second case bit 0 then keeps (1, 1), and the rounding step, where every comparison
    # agrees, moves it to (1, 2).
    quiet_i = 6 * schedule.MAJORITY + ROUNDED
    noise = Pattern([0.0] * (quiet_i + flipped * schedule.MAJORITY) + [noise_v] * schedule.MAJORITY)
    mixers = LinearMixers(2.6, -2.2)
    found = trimsearch.search(mixers, 0.0, noise)
    assert found.code == {"i": (0, 2), "q": code_q}
    assert mixers.codes[5][0] == (0, 3)
    assert found.runs == len(mixers.codes) == 6 + len(extra)
    assert mixers.codes[6:] == [((0, 2), trial) for trial in extra]
    assert all(trimsearch.signed(trial) in found.shifts["q"] for trial in extra)


def test_cycles_follow_the_schedule():
    # I's sign takes seven comparisons, and Q's bit 2 at a shift of -0.3 LSB takes six
    noise = Pattern([LSB_V, -LSB_V] * 3 + [LSB_V] + [0.0] * 38 + [-LSB_V, LSB_V] * 2)
    found = trimsearch.search(LinearMixers(-0.2, -3.7), 0.0, noise)
    rounding = (schedule.ROUNDING, schedule.ROUNDING)
    counts = [7, 4, 4, 4, 4, 4, rounding] + [4, 4, 4, 6, 4, 4, rounding]
    assert found.comparisons == {"i": 27 + ROUNDED, "q": 26 + ROUNDED}
    timing, instants = stepped(counts)
    assert found.cycles == timing.cycles
    assert noise.instants == instants


# ROUNDING STEP
# Noise-free up to bit 0, then a dither of half an LSB either way on the rounding step's
# comparisons, so that the pooled count follows the null's fraction.
DITHER = [-0.5 * LSB_V, 0.0, 0.5 * LSB_V]
QUIET = [0.0] * 6 * schedule.MAJORITY


def channel(null, noise):
    """One mixer's search on a linear shift: its frozen code, the codes it asked for, its comparisons."""
    timing = schedule.Timing()
    search = trimsearch.channel_search(noise, timing)
    asked = [next(search)]
    try:
        while True:
            asked.append(search.send((trimsearch.signed(asked[-1]) - null) * LSB_V))
    except StopIteration as ended:
        code, comparisons = ended.value
    return code, asked, comparisons


@pytest.mark.parametrize("null, code, other", [
    (10.3, (0, 10), (0, 10)),     # bit 0 rejected, so m + 1 is compared first
    (10.7, (0, 11), (0, 10)),
    (-10.3, (1, 10), (1, 10)),
    (-10.7, (1, 11), (1, 10)),
    (15.3, (0, 15), (0, 16)),     # bit 0 kept, so m is compared first
    (15.7, (0, 16), (0, 16)),     # m + 1 carries through five bits
])
def test_rounding_picks_the_nearer_code(null, code, other):
    found, asked, comparisons = channel(null, Pattern(QUIET + DITHER * 2))
    assert found == code
    assert len(asked) == 7 and asked[-1] == other
    assert comparisons == 6 * schedule.MAJORITY + ROUNDED


def test_rounding_tie_keeps_the_floor():
    # without noise every comparison at m agrees and every one at m + 1 disagrees
    for null, code in ((10.7, (0, 10)), (-15.7, (1, 15))):
        assert channel(null, Pattern())[0] == code
        assert trimsearch.search(LinearMixers(null, 0.4), 0.0, Pattern()).code["i"] == code


def test_rounding_instants_follow_bit_0():
    noise = Pattern(QUIET + DITHER * 2)
    found = trimsearch.search(LinearMixers(10.7, 0.4), 0.0, noise)
    assert found.code["i"] == (0, 11)
    _, instants = stepped([4] * 6 + [(3, 3)])
    assert noise.instants[:len(instants)] == instants
    # the first three follow bit 0's sample on its own code, the second three a code wait
    gaps = [round((b[0] - a[1]) / schedule.CLOCK_S) for a, b in zip(instants[23:29], instants[24:30])]
    assert gaps == [schedule.WAIT_AZ] * 3 + [schedule.WAIT_CODE + schedule.WAIT_AZ] + [schedule.WAIT_AZ] * 2


def test_full_scale_skips_rounding():
    noise = Pattern()
    found = trimsearch.search(LinearMixers(31.8, -31.8), 0.0, noise)
    assert found.code == {"i": (0, 31), "q": (1, 31)}
    assert found.comparisons == {"i": 6 * schedule.MAJORITY, "q": 6 * schedule.MAJORITY}
    timing, _ = stepped([4] * 12)
    assert found.cycles == timing.cycles


def test_full_scale_with_rounding_below_it():
    # m = 30 rounds to 31, and the step is taken there
    found = trimsearch.search(LinearMixers(30.7, 0.4), 0.0, Pattern(QUIET + DITHER * 2))
    assert found.code["i"] == (0, 31)
    assert found.comparisons["i"] == 6 * schedule.MAJORITY + ROUNDED


def test_garbled_shift_fails():
    def garbled(code):
        shifts = LinearMixers(10.7, 0.4)(code)
        if trimsearch.signed(code[0]) == 10:
            shifts["i"] = float("nan")
        return shifts

    with pytest.raises(ValueError):
        trimsearch.search(garbled, 0.0, Pattern())
