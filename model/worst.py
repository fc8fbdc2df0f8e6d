import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import calibration  # noqa: E402
import draws        # noqa: E402
import spectrum     # noqa: E402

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
    def __init__(self, sample, devices, folder):
        self.header = setting("SIGNOFF_HEADER")
        self.netlist = setting("SIGNOFF_NETLIST")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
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

    def two_tone(self, name, started, label):
        """IIP2 of the worse channel in a started two-tone record."""
        self.finish(started)
        channel_i, channel_q = spectrum.read_two_tone(self.folder / f"{name}.dat", TONE_DBM)
        for channel, result in (("i", channel_i), ("q", channel_q)):
            print(f"iip2_{channel}_{name}_{label}_dbm = {result.iip2.dbm:.3f}")
        return spectrum.worse_intercept(channel_i.iip2, channel_q.iip2)


def search(runner, threshold_v, label):
    """Sign at code zero, then magnitude bits 4 to 0, each kept while the shift keeps its sign.

    cmp = 1 when the shift exceeds the sense offset. The sign bit takes cmp at code zero
    (1 shunts the n load), and a trial bit stays set while cmp still equals the sign. The
    loads of the two mixers don't interact, so both searches share each run.
    """
    shift = runner.shifts(((0, 0), (0, 0)))
    sign = {channel: int(shift[channel] > threshold_v) for channel in "iq"}
    for channel in "iq":
        print(f"shift_{channel}_zero_{label}_uv = {shift[channel] * 1e6:.3f}")
    magnitude = {"i": 0, "q": 0}
    for bit in range(4, -1, -1):
        trial = {channel: magnitude[channel] | (1 << bit) for channel in "iq"}
        shift = runner.shifts(((sign["i"], trial["i"]), (sign["q"], trial["q"])))
        for channel in "iq":
            print(f"shift_{channel}_bit{bit}_{label}_uv = {shift[channel] * 1e6:.3f}")
            if int(shift[channel] > threshold_v) == sign[channel]:
                magnitude[channel] = trial[channel]
    return (sign["i"], magnitude["i"]), (sign["q"], magnitude["q"])


def transistors(label, sample, devices, folder):
    """The draw on transistors: its own trim search, and its records at code zero and at the found code."""
    runner = Runner(sample, devices, folder)
    # the uncalibrated record needs no decision, so it runs beside the search
    uncalibrated = runner.start_two_tone("uncal", ((0, 0), (0, 0)))
    try:
        code_i, code_q = search(runner, sample.sense_offset_v, label)
    except BaseException:
        for _, process in uncalibrated:
            process.kill()
        raise
    calibrated = runner.start_two_tone("cal", (code_i, code_q))
    before = runner.two_tone("uncal", uncalibrated, label)
    after = runner.two_tone("cal", calibrated, label)
    codes = {channel: -magnitude if sign else magnitude for channel, (sign, magnitude) in (("i", code_i), ("q", code_q))}
    return codes, before, after


def main():
    corner = setting("SIGNOFF_CORNER")
    folder = Path(setting("SIGNOFF_DIR"))
    netlist = setting("SIGNOFF_NETLIST")
    devices = draws.mixer_devices(draws.read_netlist(netlist))
    mixers = draws.instances_of(draws.read_netlist(ROOT / "cells/sapiq.sp"), "sapiq", "mixer")

    # MODEL
    _, _, _, results = calibration.corner_model(folder / "model", setting("SIGNOFF_HEADER"), netlist, corner, DRAW_SEEDS)
    calibration.write_table(folder / "draws.csv", results)
    worst = min(results.values(), key=lambda result: result.uncalibrated_dbm)
    chosen = {"worst": worst}
    # At tt the least-calibrated draw runs too, because noise and offset, not imbalance, pick it.
    if corner == "tt":
        least = min(results.values(), key=lambda result: result.calibrated_dbm)
        if least.seed != worst.seed:
            chosen["least"] = least
    for label, result in chosen.items():
        print(f"draw_{label} = {result.seed}")
        print(f"model_iip2_uncal_{label}_dbm = {result.uncalibrated_dbm:.3f}")
        print(f"model_iip2_cal_{label}_dbm = {result.calibrated_dbm:.3f}")
        for channel in "iq":
            print(f"model_code_{channel}_{label} = {result.code[channel]}")

    # TRANSISTORS
    # The draws run side by side, each with its own run folder.
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(len(chosen)) as pool:
        futures = {label: pool.submit(transistors, label, draws.draw(result.seed, mixers, devices), devices,
                                      folder / f"draw_{label}")
                   for label, result in chosen.items()}
        measured = {label: future.result() for label, future in futures.items()}

    for label, (codes, before, after) in measured.items():
        for channel in "iq":
            print(f"code_{channel}_{label} = {codes[channel]}")
        print(f"iip2_uncal_{label}_dbm = {before.dbm:.3f}")
        print(f"iip2_uncal_{label}_bound = {int(before.bound)}")
        print(f"iip2_cal_{label}_dbm = {after.dbm:.3f}")
        print(f"iip2_cal_{label}_bound = {int(after.bound)}")
    for label, (_, before, _) in measured.items():
        if before.bound:
            raise SystemExit(f"worst: the uncalibrated IIP2 of the {label} draw is floor-limited, so its lift is no figure")

    _, before, after = measured["worst"]
    print(f"iip2_cal_dbm = {min(cal.dbm for _, _, cal in measured.values()):.3f}")
    print(f"lift_db = {after.dbm - before.dbm:.3f}")
    print(f"model_error_db = {abs(worst.uncalibrated_dbm - before.dbm):.3f}")
    if "least" in measured:
        _, before_least, after_least = measured["least"]
        print(f"lift_least_calibrated_db = {after_least.dbm - before_least.dbm:.3f}")


if __name__ == "__main__":
    main()
