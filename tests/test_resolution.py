import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import trimsearch  # noqa: E402

LSB_V = 20e-6


def linear(code, null_i=10.2, null_q=-6.6):
    return {"i": (trimsearch.signed(code[0]) - null_i) * LSB_V, "q": (trimsearch.signed(code[1]) - null_q) * LSB_V}


class Check:
    """Shifts again with a fixed change on each mixer, and the codes asked."""

    def __init__(self, change_i, change_q):
        self.change = {"i": change_i, "q": change_q}
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        shifts = linear(code)
        return {channel: shifts[channel] + self.change[channel] for channel in "iq"}, 12.5


def test_search_without_check_has_no_resolution():
    found = trimsearch.search(linear, 0.0, lambda az_s, latch_s: 0.0)
    assert found.resolution is None
    assert [code for code, _ in found.decisions["i"]] == [0, 16, 8, 12, 10, 11]


def test_nearest_decisions_are_measured_again_in_one_measurement():
    check = Check(3e-6, -5e-6)
    found = trimsearch.search(linear, 0.0, lambda az_s, latch_s: 0.0, check)
    assert check.codes == [((0, 10), (1, 7))]
    assert found.code == {"i": (0, 10), "q": (1, 6)}
    resolution = found.resolution
    assert resolution.codes == {"i": 10, "q": -7}
    assert resolution.change_v["i"] == pytest.approx(3e-6)
    assert resolution.resolution_v == pytest.approx(5e-6)
    assert resolution.step_v["q"] == pytest.approx(LSB_V)
    assert resolution.cpu_s == 12.5
    assert resolution.unresolved["i"] == [(10, pytest.approx(-4e-6))]
    assert resolution.unresolved["q"] == []


@pytest.mark.parametrize("change_i, change_q", [(3e-6, -5e-6), (-5e-6, 3e-6)])
def test_larger_change_is_the_resolution_in_either_order(change_i, change_q):
    resolution = trimsearch.search(linear, 0.0, lambda az_s, latch_s: 0.0, Check(change_i, change_q)).resolution
    assert resolution.resolution_v == pytest.approx(5e-6)
    assert resolution.change_v == {"i": pytest.approx(abs(change_i)), "q": pytest.approx(abs(change_q))}


def test_rounding_adds_no_decision_twice():
    # I ends on 10 after a rounding step at 11 and 10, both decided on before
    found = trimsearch.search(lambda code: linear(code, 10.7, -6.6), 0.0, lambda az_s, latch_s: 0.0)
    codes = [code for code, _ in found.decisions["i"]]
    assert codes == [0, 16, 8, 12, 10, 11] and found.code["i"] == (0, 10)


def test_offset_moves_the_threshold():
    check = Check(1e-6, 1e-6)
    found = trimsearch.search(linear, 4e-6, lambda az_s, latch_s: 0.0, check)
    assert found.resolution.unresolved["i"] == [(10, pytest.approx(0.0))]
    assert found.resolution.unresolved["q"] == []


def test_resolution_taken_later_is_the_same():
    later = Check(3e-6, -5e-6)
    found = trimsearch.search(linear, 0.0, lambda az_s, latch_s: 0.0, later, resolve_now=False)
    assert found.resolution is None and later.codes == []
    resolution = trimsearch.resolve(found.decisions, {"i": 0.0, "q": 0.0}, later)
    now = trimsearch.search(linear, 0.0, lambda az_s, latch_s: 0.0, Check(3e-6, -5e-6)).resolution
    assert resolution == now
