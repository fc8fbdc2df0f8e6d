import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import worst  # noqa: E402

LSB_V = 28e-6


class LinearMixers:
    """Shift that falls by one LSB per unit on the n load and rises per unit on the p load."""

    def __init__(self, null_i, null_q):
        self.null = {"i": null_i, "q": null_q}
        self.runs = 0

    def shifts(self, code):
        self.runs += 1
        result = {}
        for channel, (sign, magnitude) in zip("iq", code):
            signed = -magnitude if sign else magnitude
            result[channel] = (signed - self.null[channel]) * LSB_V
        return result


@pytest.mark.parametrize("null_i, null_q, code_i, code_q", [
    (-8.6, 3.4, (1, 8), (0, 3)),
    (3.4, -8.6, (0, 3), (1, 8)),
    (-30.5, 30.5, (1, 30), (0, 30)),
    (0.5, -0.5, (0, 0), (1, 0)),
])
def test_search_lands_within_one_step_of_the_null(null_i, null_q, code_i, code_q):
    mixers = LinearMixers(null_i, null_q)
    assert worst.search(mixers, 0.0, "test") == (code_i, code_q)
    assert mixers.runs == 6


def test_search_respects_the_sense_offset():
    # a null at +0.2 LSB reads as positive against a zero offset, negative against half an LSB
    assert worst.search(LinearMixers(-0.2, 0.0), 0.0, "test")[0][0] == 1
    assert worst.search(LinearMixers(-0.2, 0.0), 0.5 * LSB_V, "test")[0][0] == 0
