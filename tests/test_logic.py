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


def calibrate(votes, az_cycles=logic.WAIT_AZ, kept_wrong=None, extra_vote=None):
    """Votes for the 12 decisions (sign, then bits 4 to 0, I then Q), laid out by calctrl's timing."""
    record = Record()
    record.set("az", 1, 0)
    for name in ("cal", "sel", "blk", "done", "cmp"):
        record.set(name, 0, 0)
    for channel in "iq":
        record.code(channel, 0, 0)
    cycle = 10
    record.set("cal", 1, cycle)
    codes = {"i": 0, "q": 0}
    for number, decision in enumerate(votes):
        channel = "i" if number < 6 else "q"
        position = number % 6
        if number == 6:
            record.set("sel", 1, cycle)
        cycle += logic.WAIT_CODE
        taken = list(decision) + ([extra_vote] if extra_vote == number else [])
        for vote in taken:
            cycle += az_cycles
            record.set("az", 0, cycle)
            cycle += 1
            record.set("blk", 1, cycle)
            record.set("cmp", vote, cycle + 50)
            cycle += logic.WAIT_LATCH
            record.set("blk", 0, cycle)
            record.set("az", 1, cycle)
        result = int(sum(decision) * 2 > len(decision))
        if position == 0:
            codes[channel] = result << 5
        elif result == codes[channel] >> 5:
            codes[channel] |= 1 << (5 - position)
        if kept_wrong == number:
            codes[channel] ^= 1 << (5 - position) if position else 1 << 5
        trial = 1 << (4 - position) if position < 5 else 0
        record.code(channel, codes[channel] | trial, cycle)
    record.set("cal", 0, cycle)
    record.set("done", 1, cycle)
    end = cycle + 100
    times, values = [0.0], [0]
    for k in range(end):
        times += [k * CLOCK + 10.0, k * CLOCK + 35.0]
        values += [1, 0]
    record.changes["clk"] = (times, values)
    return record.changes, end * CLOCK


VOTES = [[1, 1, 1, 1], [0, 0, 0, 0], [1, 0, 1, 0, 1, 1], [1, 1, 1, 1], [0, 1, 0, 1, 0, 1, 0], [1, 1, 1, 1],
         [0, 0, 0, 0], [1, 1, 1, 1], [0, 0, 0, 0], [1, 0, 1, 1, 1], [0, 0, 0, 0], [1, 1, 0, 0, 1, 0, 1]]


def failures(changes, end):
    found, _ = logic.check_draw(logic.Trace(changes, "1"), end)
    return found


def test_rule_followed_passes():
    assert failures(*calibrate(VOTES)) == []


def test_decisions_and_close_votes_counted():
    _, decisions = logic.check_draw(logic.Trace(*calibrate(VOTES)[:1], "1"), calibrate(VOTES)[1])
    assert [len(d.votes) for d in decisions] == [len(v) for v in VOTES]
    assert sum(len(d.votes) == logic.VOTES for d in decisions) == 2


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
