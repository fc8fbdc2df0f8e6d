import bisect
import os
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import calibration  # noqa: E402
import draws        # noqa: E402
import logic_reset  # noqa: E402
from schedule import CLOCK_S, ROUNDING, VOTES, WAIT_AZ, WAIT_CODE, WAIT_LATCH  # noqa: E402

CASE = ROOT / "tests/cases/logic.toml"
CLOCK_NS = CLOCK_S * 1e9

CODE_BITS = {"i": [f"ti{k}" for k in range(6)], "q": [f"tq{k}" for k in range(6)]}


class VcdError(Exception):
    pass


def read_vcd(path):
    """Value changes of each one-bit signal: name -> ([times in ns], [values])."""
    names, changes, time, scale = {}, {}, None, None
    body = False
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            scale = {"1 ns": 1.0, "1 ps": 1e-3, "1 us": 1e3}.get(" ".join(words[1:3]))
            if scale is None:
                raise VcdError(f"line {number}: timescale {' '.join(words[1:3])} not read")
        elif words[0] == "$var":
            if len(words) < 6 or words[2] != "1":
                raise VcdError(f"line {number}: only one-bit wires are read: {line}")
            names[words[3]] = words[4]
            changes[words[4]] = ([], [])
        elif words[0] == "$dumpvars":
            body, time = True, 0.0
        elif words[0].startswith("$"):
            continue
        elif line.startswith("#"):
            if not body or scale is None:
                raise VcdError(f"line {number}: a time before the definitions")
            time = float(line[1:]) * scale
        elif body and line[0] in "01xzXZ" and line[1:] in names:
            times, values = changes[names[line[1:]]]
            values.append(int(line[0]) if line[0] in "01" else None)
            times.append(time)
        else:
            raise VcdError(f"line {number}: not read: {line}")
    if not changes:
        raise VcdError(f"{path}: no signal")
    return changes


@dataclass
class Trace:
    changes: dict
    suffix: str

    def series(self, name):
        key = name if name in ("clk", "rst_n", "start") else f"{name}_{self.suffix}"
        if key not in self.changes:
            raise VcdError(f"{key} is not in the record")
        return self.changes[key]

    def at(self, name, time):
        """The value just before `time` (ns)."""
        times, values = self.series(name)
        index = bisect.bisect_left(times, time) - 1
        return values[index] if index >= 0 else None

    def edges(self, name, value):
        times, values = self.series(name)
        return [t for t, previous, now in zip(times[1:], values, values[1:]) if previous != now and now == value]

    def code(self, channel, time):
        bits = [self.at(b, time) for b in CODE_BITS[channel]]
        return None if None in bits else sum(b << k for k, b in enumerate(bits))


@dataclass
class Decision:
    channel: str
    votes: list = field(default_factory=list)
    times: list = field(default_factory=list)
    rounding: int = 0   # 1 and 2 for the rounding step's comparisons at its first and second code


MAJORITY = (VOTES + 1) // 2


def majority_end(votes):
    """How many votes it took one side to reach a majority, or all of them if none did."""
    return next((k + 1 for k in range(len(votes))
                 if max(sum(votes[:k + 1]), k + 1 - sum(votes[:k + 1])) == MAJORITY), len(votes))


def check_rounding(trace, channel, groups, expected, trial):
    """The rounding step after bit 0: ROUNDING comparisons at bit 0's trial code, as many at the
    other of m and m + 1 after a code change, and m + 1 frozen when more than half agree with the
    sign. expected[channel] holds m on entry and the code the step freezes on return."""
    failures = []
    floor = expected[channel]
    if floor & 31 == 31:
        if groups:
            failures.append(f"{trace.suffix}: {channel} rounded at full scale")
        return failures
    sign = floor >> 5
    outer = floor + 1
    other = outer if trial == floor else floor
    if [group.rounding for group in groups] != [1, 2]:
        counts = ", ".join(str(len(group.votes)) for group in groups) or "no"
        return [f"{trace.suffix}: {channel} rounding step took {counts} comparisons between code changes, "
                f"not {ROUNDING} at bit 0's code and {ROUNDING} at the other"]
    agree = 0
    for group, code in zip(groups, (trial, other)):
        if len(group.votes) != ROUNDING:
            failures.append(f"{trace.suffix}: {channel} rounding step took {len(group.votes)} comparisons "
                            f"at its code {group.rounding}, not {ROUNDING}")
        # read halfway through each comparison, because the code changes on its last sample's edge
        found = {trace.code(channel, time - WAIT_LATCH / 2 * CLOCK_NS) for time in group.times}
        if found != {code}:
            failures.append(f"{trace.suffix}: {channel} rounding step compared at "
                            f"{', '.join(f'{c:06b}' if c is not None else 'x' for c in sorted(found, key=str))}, "
                            f"expected {code:06b}")
        agree += sum(vote == sign for vote in group.votes)
    expected[channel] = outer if agree > ROUNDING else floor
    return failures


def check_draw(trace, end_ns):
    """Every rule of the calibration sequence on one draw's record; returns (failures, decisions)."""
    failures = []
    clock = trace.edges("clk", 1)
    if len(clock) < 100:
        return [f"{trace.suffix}: clock has {len(clock)} rising edges"], []

    def edge_before(time):
        index = bisect.bisect_left(clock, time) - 1
        return clock[index] if index >= 0 else None

    def cycles(a, b):
        return round((b - a) / CLOCK_NS)

    # VOTES
    # calctrl samples cmp on the clock edge on which it lowers blk_en.
    samples = []
    for fall in trace.edges("blk", 0):
        edge = edge_before(fall + 1e-3)
        vote = trace.at("cmp", edge + 1e-3) if edge is not None else None
        if vote is None:
            failures.append(f"{trace.suffix}: no cmp value at the latch edge before {fall:.0f} ns")
            continue
        samples.append((fall, vote, trace.at("sel", fall)))

    # Code or sel changes end a decision. The rounding step's first comparisons follow bit 0's
    # decision on the same code, so they are split off it at its majority.
    change_times = sorted({t for channel in "iq" for bit in CODE_BITS[channel]
                           for t in trace.series(bit)[0] if t > 0} | set(trace.edges("sel", 1)))
    segments, current, last_change = [], None, 0.0
    for time, vote, sel in samples:
        newest = max([t for t in change_times if t < time], default=0.0)
        if current is None or newest > last_change:
            current = Decision("q" if sel else "i")
            segments.append(current)
            last_change = newest
        current.votes.append(vote)
        current.times.append(time)
    decisions = []
    for channel in "iq":
        mine = [d for d in segments if d.channel == channel]
        for position, segment in enumerate(mine):
            if position == 5:
                ended = majority_end(segment.votes)
                decisions.append(Decision(channel, segment.votes[:ended], segment.times[:ended]))
                if ended < len(segment.votes):
                    decisions.append(Decision(channel, segment.votes[ended:], segment.times[ended:], rounding=1))
            else:
                decisions.append(Decision(channel, segment.votes, segment.times, rounding=2 if position > 5 else 0))
    decisions.sort(key=lambda decision: decision.times[0])

    # RULE
    expected = {"i": 0, "q": 0}
    order = []
    for channel in "iq":
        mine = [d for d in decisions if d.channel == channel and not d.rounding]
        rounding = [d for d in decisions if d.channel == channel and d.rounding]
        order += [channel] * (len(mine) + len(rounding))
        if len(mine) != 6:
            failures.append(f"{trace.suffix}: {channel} took {len(mine)} decisions, not 6")
            continue
        trial = None
        for position, decision in enumerate(mine):
            ones = sum(decision.votes)
            zeros = len(decision.votes) - ones
            if max(ones, zeros) != MAJORITY or len(decision.votes) > VOTES:
                failures.append(f"{trace.suffix}: {channel} decision {position} ended at {ones} ones and {zeros} zeros")
            if majority_end(decision.votes) != len(decision.votes):
                failures.append(f"{trace.suffix}: {channel} decision {position} went on after a majority")
            result = int(ones >= MAJORITY)
            after = decision.times[-1] + 1.5 * CLOCK_NS
            if position == 0:
                expected[channel] = result << 5
            else:
                bit = 5 - position
                sign = expected[channel] >> 5
                trial = expected[channel] | 1 << bit
                if result == sign:
                    expected[channel] |= 1 << bit
            code = trace.code(channel, after + (WAIT_CODE // 2) * CLOCK_NS)
            held = expected[channel] | ((1 << (4 - position)) if position < 5 else 0)
            if code is not None and position < 5 and code != held:
                failures.append(f"{trace.suffix}: {channel} code {code:06b} after decision {position}, "
                                f"expected {held:06b}")
        failures += check_rounding(trace, channel, rounding, expected, trial)
    if order != sorted(order):
        failures.append(f"{trace.suffix}: I and Q decisions interleave")

    # FROZEN CODES AND DONE
    done = trace.edges("done", 1)
    if len(done) != 1:
        failures.append(f"{trace.suffix}: done rose {len(done)} times")
    else:
        for channel in "iq":
            frozen = trace.code(channel, done[0] + 1e-3)
            final = trace.code(channel, end_ns)
            if frozen != expected[channel] or final != expected[channel]:
                failures.append(f"{trace.suffix}: {channel} frozen at {frozen}, ends at {final}, "
                                f"the votes give {expected[channel]}")
        for name, level in (("cal", 0), ("blk", 0), ("az", 1), ("done", 1)):
            if trace.at(name, end_ns) != level:
                failures.append(f"{trace.suffix}: {name} is {trace.at(name, end_ns)} after done")

    # TIMING
    az_falls, az_rises, blk_rises = trace.edges("az", 0), trace.edges("az", 1), trace.edges("blk", 1)
    for fall in az_falls:
        rise = max([t for t in az_rises if t < fall], default=0.0)
        newest = max([t for t in change_times if t < fall], default=0.0)
        if rise and cycles(rise, fall) < WAIT_AZ:
            failures.append(f"{trace.suffix}: az high for {cycles(rise, fall)} cycles before {fall:.0f} ns")
        if newest and cycles(newest, fall) < WAIT_CODE + WAIT_AZ:
            failures.append(f"{trace.suffix}: az fell {cycles(newest, fall)} cycles after a code change")
    for rise in blk_rises:
        if trace.at("az", rise + 1e-3) != 0:
            failures.append(f"{trace.suffix}: blk_en rose at {rise:.0f} ns with az high")
        fall = min([t for t, _, _ in samples if t > rise], default=None)
        if fall is not None and cycles(rise, fall) < WAIT_LATCH:
            failures.append(f"{trace.suffix}: latch {cycles(rise, fall)} cycles after blk_en rose")
    for time in change_times:
        if trace.at("blk", time + 1e-3) or not trace.at("az", time + 1e-3):
            failures.append(f"{trace.suffix}: code changed at {time:.0f} ns during a comparison")
    return failures, decisions


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)

    unknown = logic_reset.unknown_outputs(folder / "reset")
    print(f"unknown_outputs = {unknown}")

    case = tomllib.loads(CASE.read_text())
    devices = draws.mixer_devices(draws.read_netlist(ROOT / "cells/mixer.sp"))
    mixers = draws.instances_of(draws.read_netlist(ROOT / "cells/sapiq.sp"), "sapiq", "mixer")
    samples = [draws.draw(seed, mixers, devices) for seed in case["draws"]]
    results = calibration.run(folder / "model", case["label"], case["coefficients"], case["sense"], samples,
                              case["noise_sigma_v"], events=True)
    changes = read_vcd(folder / "model/events.vcd")

    failures, close = [], {"i": 0, "q": 0}
    for index, sample in enumerate(samples, start=1):
        found, decisions = check_draw(Trace(changes, str(index)), calibration.STOP_S * 1e9)
        failures += [f"draw {sample.seed}: {text}" for text in found]
        for decision in decisions:
            if not decision.rounding and len(decision.votes) == VOTES:
                close[decision.channel] += 1
        codes = results[sample.seed].code
        print(f"code_i_draw{sample.seed} = {codes['i']}")
        print(f"code_q_draw{sample.seed} = {codes['q']}")
    for channel in "iq":
        print(f"close_votes_{channel} = {close[channel]}")
        if not close[channel]:
            failures.append(f"no {channel} decision went to a {VOTES}th vote, so the vote count is not shown")
    for text in failures:
        print(f"failure: {text}")
    print(f"failures = {len(failures)}")


if __name__ == "__main__":
    main()
