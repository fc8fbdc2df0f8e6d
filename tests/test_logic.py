import bisect
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import logic  # noqa: E402

CLOCK = logic.CLOCK_NS


class Record:
    """A calibration record written by the rule, for the checker to read back."""

    def __init__(self):
        self.changes = {}
        self.now = 0

    def set(self, name, value, cycle):
        times, values = self.changes.setdefault(f"{name}_1", ([0.0], [0]))
        if values[-1] != value:
            times.append(cycle * CLOCK + 11.0)
            values.append(value)

    def code(self, channel, code, cycle):
        for bit in range(6):
            self.set(f"t{channel}{bit}", (code >> bit) & 1, cycle)


def calibrate(votes, az_cycles=logic.WAIT_AZ, kept_wrong=None, extra_vote=None, rounding=None,
              rounded_wrong=None, round_wait=logic.WAIT_CODE, round_full_scale=False):
    """Votes for the 12 decisions (sign, then bits 4 to 0, I then Q) and for each mixer's rounding
    step (its comparisons at bit 0's trial code and at the other code), laid out by calctrl's timing."""
    rounding = ROUNDING_VOTES if rounding is None else rounding
    record = Record()
    record.set("az", 1, 0)
    for name in ("cal", "sel", "blk", "done", "cmp"):
        record.set(name, 0, 0)
    for channel in "iq":
        record.code(channel, 0, 0)
    cycle = 10
    record.set("cal", 1, cycle)
    codes = {"i": 0, "q": 0}

    def compare(taken):
        nonlocal cycle
        for vote in taken:
            cycle += az_cycles
            record.set("az", 0, cycle)
            cycle += 1
            record.set("blk", 1, cycle)
            record.set("cmp", vote, cycle + 50)
            cycle += logic.WAIT_LATCH
            record.set("blk", 0, cycle)
            record.set("az", 1, cycle)

    for number, decision in enumerate(votes):
        channel = "i" if number < 6 else "q"
        position = number % 6
        if number == 6:
            record.set("sel", 1, cycle)
        cycle += logic.WAIT_CODE
        compare(list(decision) + ([extra_vote] if extra_vote == number else []))
        result = int(sum(decision) * 2 > len(decision))
        trial = codes[channel] | 1 << (5 - position) if position else 0
        if position == 0:
            codes[channel] = result << 5
        elif result == codes[channel] >> 5:
            codes[channel] |= 1 << (5 - position)
        if kept_wrong == number:
            codes[channel] ^= 1 << (5 - position) if position else 1 << 5
        if position < 5:
            record.code(channel, codes[channel] | 1 << (4 - position), cycle)
            continue

        # rounding step, on bit 0's trial code and then the other of m and m + 1
        floor = codes[channel]
        first, second = rounding[channel]
        if floor & 31 == 31:
            if round_full_scale:
                compare(first + second)
            continue
        compare(first)
        record.code(channel, floor + 1 if trial == floor else floor, cycle)
        cycle += round_wait
        compare(second)
        agree = sum(vote == floor >> 5 for vote in first + second)
        codes[channel] = floor + 1 if agree > logic.ROUNDING else floor
        if rounded_wrong == channel:
            codes[channel] = floor + floor + 1 - codes[channel]
        record.code(channel, codes[channel], cycle)
    record.set("cal", 0, cycle)
    record.set("done", 1, cycle)
    end = cycle + 100
    times, values = [0.0], [0]
    for k in range(end):
        times += [k * CLOCK + 10.0, k * CLOCK + 35.0]
        values += [1, 0]
    record.changes["clk"] = (times, values)
    return record.changes, end * CLOCK


# I ends on 45 (sign and 13, kept by a tied rounding step), Q on 11 (10, rounded up by four of six)
VOTES = [[1, 1, 1, 1], [0, 0, 0, 0], [1, 0, 1, 0, 1, 1], [1, 1, 1, 1], [0, 1, 0, 1, 0, 1, 0], [1, 1, 1, 1],
         [0, 0, 0, 0], [1, 1, 1, 1], [0, 0, 0, 0], [1, 0, 1, 1, 1], [0, 0, 0, 0], [1, 1, 0, 0, 1, 0, 1]]
ROUNDING_VOTES = {"i": ([1, 0, 1], [0, 0, 1]), "q": ([0, 0, 1], [0, 1, 0])}


def failures(changes, end):
    found, _ = logic.check_draw(logic.Trace(changes, "1"), end)
    return found


def test_rule_followed_passes():
    assert failures(*calibrate(VOTES)) == []


def test_decisions_and_close_votes_counted():
    changes, end = calibrate(VOTES)
    _, decisions = logic.check_draw(logic.Trace(changes, "1"), end)
    lengths = [len(v) for v in VOTES]
    assert [len(d.votes) for d in decisions] == lengths[:6] + [3, 3] + lengths[6:] + [3, 3]
    assert [d.rounding for d in decisions] == [0] * 6 + [1, 2] + [0] * 6 + [1, 2]
    assert sum(len(d.votes) == logic.VOTES and not d.rounding for d in decisions) == 2
    trace = logic.Trace(changes, "1")
    assert (trace.code("i", end), trace.code("q", end)) == (45, 11)


# ROUNDING STEP
def test_rounding_against_its_count_fails():
    for channel in "iq":
        assert any("the votes give" in text for text in failures(*calibrate(VOTES, rounded_wrong=channel)))


def test_short_code_wait_before_the_second_code_fails():
    found = failures(*calibrate(VOTES, round_wait=logic.WAIT_CODE - 20))
    assert any("after a code change" in text for text in found)


@pytest.mark.parametrize("first, second", [([1, 0], [0, 0, 1]), ([1, 0, 1], [0, 0, 1, 1])])
def test_rounding_with_a_wrong_count_fails(first, second):
    found = failures(*calibrate(VOTES, rounding={"i": (first, second), "q": ROUNDING_VOTES["q"]}))
    assert any("rounding step" in text or "decision" in text for text in found)


def test_unknown_code_in_rounding_fails():
    changes, end = calibrate(VOTES)
    _, decisions = logic.check_draw(logic.Trace(changes, "1"), end)
    first = next(d for d in decisions if d.channel == "i" and d.rounding == 1)
    times, values = changes["ti0_1"]
    at = bisect.bisect_right(times, first.times[0])
    held = values[at - 1]
    times[at:at] = [first.times[0] - 150 * CLOCK, first.times[0] - 50 * CLOCK]
    values[at:at] = [None, held]
    found = failures(changes, end)
    assert any("rounding step" in text for text in found)
    assert any("during a comparison" in text for text in found)


def test_full_scale_skips_rounding():
    # I keeps every bit, so it ends on 31 with no rounding step, and Q rounds as before
    votes = [[1, 1, 1, 1]] * 6 + VOTES[6:]
    changes, end = calibrate(votes)
    found, decisions = logic.check_draw(logic.Trace(changes, "1"), end)
    assert found == []
    assert [d.rounding for d in decisions if d.channel == "i"] == [0] * 6
    assert logic.Trace(changes, "1").code("i", end) == 63


def test_rounding_at_full_scale_fails():
    found = failures(*calibrate([[1, 1, 1, 1]] * 6 + VOTES[6:], round_full_scale=True))
    assert any("rounded at full scale" in text for text in found)


@pytest.mark.parametrize("number", [0, 4, 11])
def test_bit_against_its_votes_fails(number):
    found = failures(*calibrate(VOTES, kept_wrong=number))
    assert any("expected" in text or "the votes give" in text for text in found)


def test_short_auto_zero_fails():
    assert any("az high" in text for text in failures(*calibrate(VOTES, az_cycles=logic.WAIT_AZ - 20)))


def test_vote_after_majority_fails():
    assert any("after a majority" in text or "ended at" in text for text in failures(*calibrate(VOTES, extra_vote=0)))


def test_missing_done_fails():
    changes, end = calibrate(VOTES)
    del changes["done_1"]
    with pytest.raises(logic.VcdError):
        failures(changes, end)


VCD = """$timescale 1 ns $end
$var wire 1 ! clk $end
$var wire 1 " cmp_1 $end
$enddefinitions $end
$dumpvars
0!
1"
$end
#10
1!
#35
0!
0"
"""


def test_vcd_read(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(VCD)
    changes = logic.read_vcd(path)
    assert changes["clk"] == ([0.0, 10.0, 35.0], [0, 1, 0])
    assert changes["cmp_1"] == ([0.0, 35.0], [1, 0])
    trace = logic.Trace(changes, "1")
    assert trace.at("cmp", 35.0) == 1 and trace.at("cmp", 35.5) == 0
    assert trace.edges("clk", 1) == [10.0]


@pytest.mark.parametrize("text", [VCD.replace("1!\n", "7!\n"), VCD.replace("1 ns", "3 fs"),
                                  VCD.replace("$var wire 1 !", "$var wire 2 !"), ""])
def test_garbled_vcd_fails(tmp_path, text):
    path = tmp_path / "events.vcd"
    path.write_text(text)
    with pytest.raises(logic.VcdError):
        logic.read_vcd(path)
