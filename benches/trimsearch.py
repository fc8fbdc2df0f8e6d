import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import draws     # noqa: E402
import schedule  # noqa: E402
import spectrum  # noqa: E402

TONE_DBM = -40  # as in the twotone bench, whose record the two-tone runs here copy


# DECISION RUNS
# Each shift takes a blocker-off run and two blocker-on runs whose blockers start half a period
# apart. The blocker's 40 MHz tone starts at zero time and leaves a tail through the
# calibration-mode pole (16 ns), and an odd-order DC term of about 20 uV stays after it. Both are
# odd in the blocker, so they cancel in the mean of the two blocker-on runs, while the IM2 shift,
# which is even, stays. The shift settles with about 18 ns, and the window spans one 40 MHz
# period, also 61 LO periods. The blocker-off run takes the same window, because the baseband DC
# still drifts in both runs and cancels only over the same span (doc/notes/decision-window.md).
WINDOW_START_NS = 75
WINDOW_STOP_NS = 100
# The three runs step on one fixed 5 ps grid, so their truncation errors cancel in the shift. The
# huge trtol keeps the truncation error from ever shortening a step, and the grid then follows
# from the maximum step and the LO's breakpoints alone. On the adaptive grid of reltol 1e-4 the
# blocker-off run took some 5 % fewer points, and the shift was up to a code off
# (doc/notes/decision-resolution.md).
DECISION_TRAN = f"tran 10p {WINDOW_STOP_NS}n 0 5p"
OPTIONS = "method=trap reltol=1e-4 trtol=1e9"
# The decision nearest its threshold is measured again on the same kind of grid at half the step,
# and the change stands for the resolution of every decision. Trap's step error falls with the
# square of the step, so the change is about three quarters of the decision's own step error, at
# 2.5 times less CPU than gear at reltol 1e-6. It does not see what every trap grid shares (Q at tt
# sits 1 uV, 0.05 code, from gear at reltol 1e-6 on every grid).
CHECK_TRAN = f"tran 10p {WINDOW_STOP_NS}n 0 2.5p"
CHECK_OPTIONS = OPTIONS

# TWO-TONE RECORDS
# As in the twotone bench: from 100 ns at the switching average, 200 ns coherent.
RECORD_START_NS = 100
RECORD_STOP_NS = 300
# The uncalibrated record's IM2 stands some 40 dB over its floor, so it takes a coarser step
# (doc/notes/record-step.md).
CALIBRATED_STEP_PS = 2
UNCALIBRATED_STEP_PS = 4


# the front-end with its baseband loads, fed at rf_p and rf_n
FRONT_END = """xdut rf_p rf_n lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn iref
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ cal_en sel_q az clk cmp vdd 0 sapiq
xload_ip bb_ip 0 bbload
xload_in bb_in 0 bbload
xload_qp bb_qp 0 bbload
xload_qn bb_qn 0 bbload
"""


def front_end(code, calibrate, tones, blocker=False, phase=0, start=False, options=OPTIONS):
    """The deck body: the front-end with its package, sources and loads (the deck includes benches/parts.sp)."""
    (sign_i, magnitude_i), (sign_q, magnitude_q) = code
    tone = "a1=1 a2=1" if tones else "a1=0 a2=0"
    return f"""
.include {ROOT}/benches/package.sp
.include {ROOT}/cells/sapiq.sp

vdd vdd 0 {{vdd}}
xref iref vdd refsource
xlo lo_ip lo_in lo_qp lo_qn 0 quadlo
xsource src_p src_n blk_en 0 rfsource ptone={TONE_DBM} f1=2.465g {tone} f2=2.485g bphase={phase} vlogic={{vdd}}
xpackage src_p src_n rf_p rf_n package

xcontrols trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ cal_en sel_q az clk blk_en 0 controls sign_i={sign_i} mag_i={magnitude_i} sign_q={sign_q} mag_q={magnitude_q}
+ cal={int(calibrate)} blocker={int(blocker)} vlogic={{vdd}}

{FRONT_END}{f".include {ROOT}/benches/start.sp" if start else ""}

.option {options}
.save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
"""


def signed(code):
    sign, magnitude = code
    return -magnitude if sign else magnitude


class Runner:
    """ngspice runs of the front-end with one draw, at most `jobs` at once, each deck and log in folder."""

    def __init__(self, sample, devices, folder, header, netlist, jobs=3):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.alters = "\n".join(draws.alter_lines(sample, devices, "xdut"))
        self.jobs = jobs
        self.count = 0
        self.cpu = {}   # deck name -> CPU seconds of its ngspice

    def start(self, jobs):
        """Start decks side by side in the run folder."""
        started = []
        for name, body, control in jobs:
            self.count += 1
            deck = self.folder / f"{self.count:02d}_{name}.sp"
            deck.write_text(f"{name}\n.include {self.header}\n.include {self.netlist}\n"
                            f".include {ROOT}/benches/parts.sp\n{body}\n"
                            f".control\nset num_threads=1\n{self.alters}\n{control}\n.endc\n.end\n")
            # The log goes to a file, because a pipe that nobody reads until the end stalls a
            # long run once its output fills the pipe.
            with open(deck.with_suffix(".log"), "w") as log:
                started.append((deck, subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder,
                                                       stdout=log, stderr=subprocess.STDOUT)))
        return started

    def finish(self, started):
        """Wait for started decks and return their logs; any ngspice error stops the bench."""
        # every run finishes before any is judged, so a failure leaves no ngspice behind
        # each run is reaped by its own pid, so its rusage gives its own CPU time
        for deck, process in started:
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            self.cpu[deck.name] = usage.ru_utime + usage.ru_stime
        logs = [deck.with_suffix(".log").read_text() for deck, _ in started]
        for (deck, process), log in zip(started, logs):
            trouble = [line for line in log.splitlines()
                       if re.search(r"^\s*(error|fatal)\b|timestep too small|no matching instance|interrupted", line, re.I)]
            if process.returncode or trouble:
                raise SystemExit(f"trimsearch: {deck.name} failed: {(trouble or ['exit code %d' % process.returncode])[0]}")
        return logs

    def run(self, jobs):
        logs = []
        for first in range(0, len(jobs), self.jobs):
            logs += self.finish(self.start(jobs[first:first + self.jobs]))
        return logs

    def shifts(self, code, tran=DECISION_TRAN, options=OPTIONS, tag=""):
        """Baseband DC shift (bb_p - bb_n) of each mixer that the blocker causes, in volts."""
        lines = [tran]
        for channel in "iq":
            lines += [f"let diff_{channel} = v(bb_{channel}p) - v(bb_{channel}n)",
                      f"meas tran level_{channel} avg diff_{channel} from={WINDOW_START_NS}n to={WINDOW_STOP_NS}n"]
        control = "\n".join(lines + ["print level_i level_q"])

        jobs = [(f"{tag}blocker_off", front_end(code, calibrate=True, tones=False, options=options), control)]
        for phase in (0, 180):
            body = front_end(code, calibrate=True, tones=False, blocker=True, phase=phase, options=options)
            jobs.append((f"{tag}blocker_on_{phase}", body, control))
        levels = []
        for log in self.run(jobs):
            found = {}
            for channel in "iq":
                value = re.findall(rf"^level_{channel}\s*=\s*(\S+)$", log, re.M)
                if not value:
                    raise SystemExit(f"trimsearch: level_{channel} missing in run {self.count}")
                found[channel] = float(value[-1])
            levels.append(found)
        off, on_0, on_180 = levels
        return {channel: (on_0[channel] + on_180[channel]) / 2 - off[channel] for channel in "iq"}

    def check_shifts(self, code):
        """The shifts of a code again at CHECK_OPTIONS, and the CPU seconds of their runs."""
        before = set(self.cpu)
        shifts = self.shifts(code, tran=CHECK_TRAN, options=CHECK_OPTIONS, tag="check_")
        return shifts, sum(seconds for deck, seconds in self.cpu.items() if deck not in before)

    def start_two_tone(self, name, code, step_ps):
        """Start the two-tone record of one code, receive mode."""
        control = f"""tran 10p {RECORD_STOP_NS}n {RECORD_START_NS}n {step_ps}p
linearize v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)"""
        return self.start([(name, front_end(code, calibrate=False, tones=True, start=True), control)])

    def two_tone(self, name, started):
        """I and Q two-tone figures of a started record."""
        self.finish(started)
        return spectrum.read_two_tone(self.folder / f"{name}.dat", TONE_DBM)


# SEARCH
def channel_search(comparison_noise, timing):
    """calctrl's search of one mixer, as a generator: it yields each trial code (sign, magnitude),
    takes that code's shift in volts, and returns the frozen code and the comparisons taken.

    The sign is decided at code zero (1 shunts the n load), and a trial magnitude bit stays set
    while the decision still equals the sign. The rounding step then pools ROUNDING comparisons at
    bit 0's trial code and as many at the other of m and m + 1, and freezes m + 1 when more than
    half of them agree with the sign. At magnitude 31 there is no m + 1 and the step is skipped, as
    it is with ROUNDING 0.
    """
    shift = yield (0, 0)
    sign, comparisons = schedule.decide(shift, comparison_noise, timing)
    magnitude = trial = 0
    for bit in range(4, -1, -1):
        trial = magnitude | (1 << bit)
        shift = yield (sign, trial)
        decision, taken = schedule.decide(shift, comparison_noise, timing)
        comparisons += taken
        if decision == sign:
            magnitude = trial
    if magnitude == 31 or not schedule.ROUNDING:
        return (sign, magnitude), comparisons

    # ROUNDING
    timing.held()
    agree = schedule.pooled(shift, sign, comparison_noise, timing)
    outer = magnitude + 1
    shift = yield (sign, outer if trial == magnitude else magnitude)
    agree += schedule.pooled(shift, sign, comparison_noise, timing)
    comparisons += 2 * schedule.ROUNDING
    return (sign, outer if agree > schedule.ROUNDING else magnitude), comparisons


@dataclass
class Search:
    code: dict          # channel -> (sign, magnitude)
    comparisons: dict   # channel -> comparisons taken
    cycles: int         # calibration cycles of both mixers on calctrl's schedule
    shifts: dict        # channel -> {signed code: shift in V}
    runs: int           # shift measurements, each of three ngspice runs
    decisions: dict = None      # channel -> [(signed code, shift in V that decided it)]
    resolution: "Resolution" = None


@dataclass
class Resolution:
    codes: dict         # channel -> signed code measured again
    change_v: dict      # channel -> change of its shift at CHECK_OPTIONS
    step_v: dict        # channel -> shift of one code step, fitted over its decisions
    unresolved: dict    # channel -> [(signed code, shift plus offset in V)]
    cpu_s: float

    @property
    def resolution_v(self):
        return max(self.change_v.values())


def resolve(decisions, bias_v, check):
    """Measure the decision nearest its threshold of each mixer again, and mark every decision
    whose shift plus bias lies within the larger change of the two as unresolved.

    bias_v is the offset and onset error that every comparison of a channel adds (channel -> V).
    Both codes go into one measurement, since the mixers' loads don't interact, so a change also
    holds what the other mixer's code moved.
    """
    nearest = {channel: min(decisions[channel], key=lambda decision: abs(decision[1] + bias_v[channel]))
               for channel in "iq"}
    again, cpu_s = check(tuple((int(code < 0), abs(code)) for code, _ in nearest.values()))
    change = {channel: abs(again[channel] - nearest[channel][1]) for channel in "iq"}
    step = {}
    for channel in "iq":
        codes, shifts = zip(*decisions[channel])
        if len(set(codes)) < 2:
            raise SystemExit(f"trimsearch: the {channel} search decided on one code, so it gives no code step")
        step[channel] = abs(np.polyfit(codes, shifts, 1)[0])
    limit = max(change.values())
    unresolved = {channel: [(code, shift + bias_v[channel]) for code, shift in decisions[channel]
                            if abs(shift + bias_v[channel]) < limit] for channel in "iq"}
    return Resolution({channel: nearest[channel][0] for channel in "iq"}, change, step, unresolved, cpu_s)


def advance(search, shifts, code):
    """Send a channel's search the shift of its trial code: (next trial code, None), or (None, its result)."""
    try:
        return search.send(shifts[signed(code)]), None
    except StopIteration as ended:
        return None, ended.value


def record(decisions, code, shifts):
    """Add a code the search decided on; the rounding step's return to a code already decided adds nothing."""
    if all(signed(code) != known for known, _ in decisions):
        decisions.append((signed(code), shifts[signed(code)]))


def biases(offset_v, onset_v=None):
    """What every comparison of each channel adds to its shift: the draw's offset and the onset's error."""
    onset_v = onset_v or {"i": 0.0, "q": 0.0}
    return {channel: offset_v + onset_v[channel] for channel in "iq"}


def search(measure, offset_v, noise, check=None, resolve_now=True, onset_v=None):
    """Both mixers searched by calctrl's rule on measured shifts, I and then Q, on one schedule.

    measure(code) takes ((sign, magnitude) of I, (sign, magnitude) of Q) and returns the shift of
    each mixer in volts. Each comparison adds the draw's offset, the error that the blocker's
    onset leaves in the sense path (onset_v, channel -> V, zero if not given) and noise(az_s,
    latch_s), its noise at the instants that calctrl's schedule gives. The shift is the mean of two
    blocker starts half a period apart, which cancels their onsets at bb, so the onset's error in
    the sense path comes in only through onset_v. The mixers' loads don't interact, so each
    measurement serves both: while I is searched, Q's slot follows the path of Q's decisions
    without noise, which Q's own search, on the schedule after I, reuses as far as it agrees.

    check(code) measures a code's shifts again on a finer tolerance and returns them with the CPU
    seconds taken. It defaults to the Runner's own when measure is Runner.shifts, and then the
    search ends with its resolution (resolve), which changes no decision. With resolve_now false
    the caller resolves it later, beside other runs.
    """
    if check is None and isinstance(getattr(measure, "__self__", None), Runner):
        check = measure.__self__.check_shifts
    shifts = {"i": {}, "q": {}}
    decisions = {"i": [], "q": []}
    runs = 0

    def take(code_i, code_q):
        nonlocal runs
        runs += 1
        measured = measure((code_i, code_q))
        shifts["i"][signed(code_i)] = measured["i"]
        shifts["q"][signed(code_q)] = measured["q"]

    bias_v = biases(offset_v, onset_v)

    def comparison(channel):
        return lambda az_s, latch_s: bias_v[channel] + noise(az_s, latch_s)

    timing = schedule.Timing()
    search_i = channel_search(comparison("i"), timing)
    guess_q = channel_search(lambda az_s, latch_s: bias_v["q"], schedule.Timing())
    code_i, code_q = next(search_i), next(guess_q)
    result_i = None
    while result_i is None:
        if signed(code_i) not in shifts["i"] or (code_q is not None and signed(code_q) not in shifts["q"]):
            take(code_i, code_q or (0, 0))
        if code_q is not None:
            code_q, _ = advance(guess_q, shifts["q"], code_q)
        record(decisions["i"], code_i, shifts["i"])
        code_i, result_i = advance(search_i, shifts["i"], code_i)
    (frozen_i, comparisons_i) = result_i

    search_q = channel_search(comparison("q"), timing)
    code_q, result_q = next(search_q), None
    while result_q is None:
        if signed(code_q) not in shifts["q"]:
            take(frozen_i, code_q)
        record(decisions["q"], code_q, shifts["q"])
        code_q, result_q = advance(search_q, shifts["q"], code_q)
    (frozen_q, comparisons_q) = result_q
    resolution = resolve(decisions, bias_v, check) if check and resolve_now else None
    return Search({"i": frozen_i, "q": frozen_q}, {"i": comparisons_i, "q": comparisons_q}, timing.cycles, shifts, runs,
                  decisions, resolution)
