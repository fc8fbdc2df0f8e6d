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
    """A Timing stepped through comparisons, a count for each decision, and the instants it gave."""
    timing = schedule.Timing()
    instants = []
    for count in counts:
        instants += [timing.comparison() for _ in range(count)]
        timing.decided()
    return timing, instants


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
    assert found.runs == len(mixers.codes) == 6
    assert found.comparisons == {"i": 6 * schedule.MAJORITY, "q": 6 * schedule.MAJORITY}


def test_search_respects_the_sense_offset():
    # a null at -0.2 LSB reads as positive against a zero offset, negative with half an LSB taken off
    assert trimsearch.search(LinearMixers(-0.2, 0.0), 0.0, Pattern()).code["i"][0] == 1
    assert trimsearch.search(LinearMixers(-0.2, 0.0), -0.5 * LSB_V, Pattern()).code["i"][0] == 0
    assert trimsearch.search(LinearMixers(0.0, 0.2), 0.5 * LSB_V, Pattern()).code["q"][0] == 1


# NOISY SEARCH
@pytest.mark.parametrize("last, code_i", [(1, (1, 0)), (-1, (0, 0))])
def test_close_sign_goes_to_a_seventh_comparison(last, code_i):
    # +-1 LSB on a shift of 0.2 LSB gives three votes each way, so the seventh decides the sign
    noise = Pattern([LSB_V, -LSB_V] * 3 + [last * LSB_V])
    found = trimsearch.search(LinearMixers(-0.2, 3.4), 0.0, noise)
    assert found.code == {"i": code_i, "q": (0, 3)}
    assert found.comparisons == {"i": schedule.VOTES + 5 * schedule.MAJORITY, "q": 6 * schedule.MAJORITY}
    assert found.runs == 6


@pytest.mark.parametrize("flipped, noise_v, code_q, extra", [
    (0, -3 * LSB_V, (0, 0), [(0, 16), (0, 8), (0, 4), (0, 2), (0, 1)]),
    (4, -2 * LSB_V, (1, 1), [(1, 1)]),
])
def test_q_off_its_guess_path_is_measured_at_the_frozen_i(flipped, noise_v, code_q, extra):
    # I's last trial (0, 3) is dropped, so its frozen code differs from the code of its last run.
    # Q's noise-free guess ends at (1, 2); the noise turns one of Q's decisions the other way.
    quiet_i = 6 * schedule.MAJORITY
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
    noise = Pattern([LSB_V, -LSB_V] * 3 + [LSB_V] + [0.0] * 32 + [-LSB_V, LSB_V] * 2)
    found = trimsearch.search(LinearMixers(-0.2, -3.7), 0.0, noise)
    counts = [7, 4, 4, 4, 4, 4] + [4, 4, 4, 6, 4, 4]
    assert found.comparisons == {"i": sum(counts[:6]), "q": sum(counts[6:])}
    timing, instants = stepped(counts)
    assert found.cycles == timing.cycles
    assert noise.instants == instants
