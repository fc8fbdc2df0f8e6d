import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import draws      # noqa: E402
import spectrum   # noqa: E402

# DECISION RUN TIMING
# Each decision takes a blocker-off run and two blocker-on runs whose blockers start half a
# period apart. The blocker's 40 MHz tone starts at zero time and leaves a tail through the
# calibration-mode pole (16 ns), and an odd-order DC term of about 20 uV stays after it. Both are
# odd in the blocker, so they cancel in the mean of the two blocker-on runs, while the IM2 shift,
# which is even, stays. The shift settles with about 18 ns and reads about 99 % of its final
# value in the window, which spans one 40 MHz period, also 61 LO periods.
WINDOW_START_NS = 75
WINDOW_NS = 25
STOP_NS = WINDOW_START_NS + WINDOW_NS

DRAW_SEEDS = range(1, 101)
TONE_DBM = -40  # as in the twotone bench, whose record and step the two-tone runs here copy


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"worst: {name} is not set")
    return value


def front_end(code, calibrate, tones, blocker=False, phase=0, start=False):
    """The deck body: the front-end with its package, sources and loads."""
    (sign_i, magnitude_i), (sign_q, magnitude_q) = code
    tone = "a1=1 a2=1" if tones else "a1=0 a2=0"
    return f"""
.include {ROOT}/benches/parts.sp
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

xdut rf_p rf_n lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn iref
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ cal_en sel_q az clk cmp vdd 0 sapiq
xload_ip bb_ip 0 bbload
xload_in bb_in 0 bbload
xload_qp bb_qp 0 bbload
xload_qn bb_qn 0 bbload
{f".include {ROOT}/benches/start.sp" if start else ""}

.option method=gear reltol=1e-4
.save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
"""


class Runner:
    def __init__(self, sample, devices):
        self.header = setting("SIGNOFF_HEADER")
        self.netlist = setting("SIGNOFF_NETLIST")
        self.folder = Path(setting("SIGNOFF_DIR"))
        self.alters = "\n".join(draws.alter_lines(sample, devices, "xdut"))
        self.count = 0

    def start(self, jobs):
        """Start decks side by side in the run folder."""
        started = []
        for name, body, control in jobs:
            self.count += 1
            deck = self.folder / f"{self.count:02d}_{name}.sp"
            deck.write_text(f"{name}\n.include {self.header}\n.include {self.netlist}\n{body}\n"
                            f".control\n{self.alters}\n{control}\n.endc\n.end\n")
            # The log goes to a file, because a pipe that nobody reads until the end stalls a
            # long run once its output fills the pipe.
            with open(deck.with_suffix(".log"), "w") as log:
                started.append((deck, subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder,
                                                       stdout=log, stderr=subprocess.STDOUT)))
        return started

    def finish(self, started):
        """Wait for started decks and return their logs; any ngspice error stops the bench."""
        # every run finishes before any is judged, so a failure leaves no ngspice behind
        for _, process in started:
            process.wait()
        logs = [deck.with_suffix(".log").read_text() for deck, _ in started]
        for (deck, process), log in zip(started, logs):
            trouble = [line for line in log.splitlines()
                       if re.search(r"^\s*(error|fatal)\b|timestep too small|no matching instance|interrupted", line, re.I)]
            if process.returncode or trouble:
                raise SystemExit(f"worst: {deck.name} failed: {(trouble or ['exit code %d' % process.returncode])[0]}")
        return logs

    def run(self, jobs):
        return self.finish(self.start(jobs))

    def shifts(self, code):
        """Baseband DC shift (bb_p - bb_n) of each mixer that the blocker causes, in volts."""
        control = [f"tran 10p {STOP_NS}n 0"]
        for channel in "iq":
            control += [f"let diff_{channel} = v(bb_{channel}p) - v(bb_{channel}n)",
                        f"meas tran level_{channel} avg diff_{channel} from={WINDOW_START_NS}n to={STOP_NS}n"]
        control.append("print level_i level_q")
        jobs = [("blocker_off", front_end(code, calibrate=True, tones=False), "\n".join(control))]
        for phase in (0, 180):
            body = front_end(code, calibrate=True, tones=False, blocker=True, phase=phase)
            jobs.append((f"blocker_on_{phase}", body, "\n".join(control)))
        levels = []
        for log in self.run(jobs):
            found = {}
            for channel in "iq":
                value = re.findall(rf"^level_{channel}\s*=\s*(\S+)$", log, re.M)
                if not value:
                    raise SystemExit(f"worst: level_{channel} missing in run {self.count}")
                found[channel] = float(value[-1])
            levels.append(found)
        off, on_0, on_180 = levels
        return {channel: (on_0[channel] + on_180[channel]) / 2 - off[channel] for channel in "iq"}

    def start_two_tone(self, name, code):
        """Start the two-tone record of one code."""
        control = f"""tran 10p 300n 100n 2p
linearize v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)"""
        return self.start([(name, front_end(code, calibrate=False, tones=True, start=True), control)])

    def two_tone(self, name, started):
        """IIP2 of the worse channel in a started two-tone record."""
        self.finish(started)
        channel_i, channel_q = spectrum.read_two_tone(self.folder / f"{name}.dat", TONE_DBM)
        for channel, result in (("i", channel_i), ("q", channel_q)):
            print(f"iip2_{channel}_{name}_dbm = {result.iip2.dbm:.3f}")
        return spectrum.worse_intercept(channel_i.iip2, channel_q.iip2)


def search(runner, threshold_v):
    """Sign at code zero, then magnitude bits 4 to 0, each kept while the shift keeps its sign.

    cmp = 1 when the shift exceeds the sense offset. The sign bit takes cmp at code zero
    (1 shunts the n load), and a trial bit stays set while cmp still equals the sign. The
    loads of the two mixers don't interact, so both searches share each run.
    """
    shift = runner.shifts(((0, 0), (0, 0)))
    sign = {channel: int(shift[channel] > threshold_v) for channel in "iq"}
    for channel in "iq":
        print(f"shift_{channel}_zero_uv = {shift[channel] * 1e6:.3f}")
    magnitude = {"i": 0, "q": 0}
    for bit in range(4, -1, -1):
        trial = {channel: magnitude[channel] | (1 << bit) for channel in "iq"}
        shift = runner.shifts(((sign["i"], trial["i"]), (sign["q"], trial["q"])))
        for channel in "iq":
            print(f"shift_{channel}_bit{bit}_uv = {shift[channel] * 1e6:.3f}")
            if int(shift[channel] > threshold_v) == sign[channel]:
                magnitude[channel] = trial[channel]
    return (sign["i"], magnitude["i"]), (sign["q"], magnitude["q"])


def main():
    netlist = draws.read_netlist(setting("SIGNOFF_NETLIST"))
    devices = draws.mixer_devices(netlist)
    mixers = draws.instances_of(draws.read_netlist(ROOT / "cells/sapiq.sp"), "sapiq", "mixer")
    # Until the model exists, the draw is the largest-imbalance draw by the draw generator's own
    # first-order estimate, not the model's worst draws.
    sample = draws.largest_imbalance(DRAW_SEEDS, mixers, devices)
    print(f"draw = {sample.seed}")
    for mixer in mixers:
        print(f"imbalance_{mixer[-1]}_pct = {100 * draws.imbalance(sample, devices, mixer):.4f}")

    runner = Runner(sample, devices)
    # the uncalibrated record needs no decision, so it runs beside the search
    uncalibrated = runner.start_two_tone("uncal", ((0, 0), (0, 0)))
    try:
        code_i, code_q = search(runner, sample.sense_offset_v)
    except BaseException:
        for _, process in uncalibrated:
            process.kill()
        raise
    for channel, (sign, magnitude) in (("i", code_i), ("q", code_q)):
        print(f"code_{channel} = {-magnitude if sign else magnitude}")

    calibrated = runner.start_two_tone("cal", (code_i, code_q))
    before = runner.two_tone("uncal", uncalibrated)
    after = runner.two_tone("cal", calibrated)
    # The rows' own figures (iip2_cal_dbm, lift_db) belong to the model's worst draws, so this
    # draw's figures are printed under names of their own.
    print(f"iip2_uncal_dbm = {before.dbm:.3f}")
    print(f"iip2_uncal_bound = {int(before.bound)}")
    print(f"iip2_cal_first_order_dbm = {after.dbm:.3f}")
    print(f"iip2_cal_bound = {int(after.bound)}")
    if before.bound:
        raise SystemExit("worst: the uncalibrated IIP2 is floor-limited, so the lift is no figure")
    print(f"lift_first_order_db = {after.dbm - before.dbm:.3f}")


if __name__ == "__main__":
    main()
