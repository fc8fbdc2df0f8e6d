import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import calibration  # noqa: E402
import draws        # noqa: E402
import noise        # noqa: E402
import trimsearch   # noqa: E402

DRAW = 100  # the model's worst draw at every corner in the CI run of commit 29127ed
STOP_NS = 100
# Each window spans one 40 MHz period of the blocker. Today's is (75, 100) for both runs.
ON_STARTS_NS = (75, 60, 50, 45, 40, 35)
OFF_STARTS_NS = (75, 60, 50, 45, 40, 35, 25, 15)
PERIOD_NS = 25
STOPS_FOR_CPU_NS = (45, 70)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"decision_window: {name} is not set")
    return value


def control(starts, stop_ns=STOP_NS):
    lines = [f"tran 10p {stop_ns}n 0"]
    for channel in "iq":
        lines.append(f"let diff_{channel} = v(bb_{channel}p) - v(bb_{channel}n)")
        for start in starts:
            lines.append(f"meas tran level_{channel}_{start} avg diff_{channel} from={start}n to={start + PERIOD_NS}n")
    return "\n".join(lines + ["rusage time"])


def levels(log, starts):
    found = {}
    for channel in "iq":
        for start in starts:
            value = re.findall(rf"^level_{channel}_{start}\s*=\s*(\S+)", log, re.M)
            if not value:
                raise SystemExit(f"decision_window: level_{channel}_{start} missing")
            found[channel, start] = float(value[-1])
    return found


class Unmeasured(Exception):
    pass


def replay(folder, corner, sigma_v, offset_v):
    """Every window pair's search again on the levels that a run's logs hold, without new runs.

    A search that asks for a code no run measured has left the reference's path, so it decides
    differently.
    """
    measured = {}
    decks = sorted(Path(folder).glob("*_blocker_off.sp"))
    for off_deck in decks:
        number = int(off_deck.name.split("_")[0])
        code = re.search(r"sign_i=(\d) mag_i=(\d+) sign_q=(\d) mag_q=(\d+)", off_deck.read_text()).groups()
        sign_i, magnitude_i, sign_q, magnitude_q = map(int, code)
        key = (-magnitude_i if sign_i else magnitude_i, -magnitude_q if sign_q else magnitude_q)
        try:
            logs = [(Path(folder) / f"{number + index:02d}_{name}.log").read_text()
                    for index, name in enumerate(("blocker_off", "blocker_on_0", "blocker_on_180"))]
            measured[key] = (levels(logs[0], OFF_STARTS_NS), levels(logs[1], ON_STARTS_NS), levels(logs[2], ON_STARTS_NS))
        except (FileNotFoundError, SystemExit):
            print(f"# runs {number} to {number + 2} did not finish and are left out")

    def measure_with(on_start, off_start):
        def measure(code):
            key = tuple(trimsearch.signed(part) for part in code)
            if key not in measured:
                raise Unmeasured(key)
            off, on_0, on_180 = measured[key]
            return {channel: (on_0[channel, on_start] + on_180[channel, on_start]) / 2 - off[channel, off_start]
                    for channel in "iq"}
        return measure

    def comparisons():
        return noise.Comparisons(DRAW, corner, sigma_v, calibration.STOP_S, calibration.TAU_AZ_S)

    reference = trimsearch.search(measure_with(75, 75), offset_v, comparisons())
    print(f"codes_measured = {len(measured)}")
    for channel in "iq":
        print(f"reference_code_{channel} = {trimsearch.signed(reference.code[channel])}")
        print(f"reference_comparisons_{channel} = {reference.comparisons[channel]}")
    for on_start in ON_STARTS_NS:
        for off_start in OFF_STARTS_NS:
            tag = f"on{on_start}_off{off_start}"
            try:
                found = trimsearch.search(measure_with(on_start, off_start), offset_v, comparisons())
                same = found.code == reference.code and found.comparisons == reference.comparisons
            except Unmeasured:
                same = False
            change = max(abs(measure_with(on_start, off_start)(((k[0] < 0, abs(k[0])), (k[1] < 0, abs(k[1]))))[channel]
                             - measure_with(75, 75)(((k[0] < 0, abs(k[0])), (k[1] < 0, abs(k[1]))))[channel])
                         for k in measured for channel in "iq")
            print(f"{tag}_same = {int(same)}")
            print(f"{tag}_largest_shift_change_uv = {change * 1e6:.3f}")
    for key, (off, on_0, on_180) in sorted(measured.items()):
        for channel, code in zip("iq", key):
            shifts = " ".join(f"{((on_0[channel, s] + on_180[channel, s]) / 2 - off[channel, s]) * 1e6:.2f}"
                              for s in ON_STARTS_NS)
            print(f"# {channel} code {code:+d}: shift in uV, both windows from {ON_STARTS_NS} ns: {shifts}")


def side_by_side(count):
    """CPU of one decision run at code zero, `count` of them at once."""
    folder = Path(setting("SIGNOFF_DIR"))
    devices = draws.mixer_devices(draws.read_netlist(setting("SIGNOFF_NETLIST")))
    mixers = draws.instances_of(draws.read_netlist(ROOT / "cells/sapiq.sp"), "sapiq", "mixer")
    runner = trimsearch.Runner(draws.draw(DRAW, mixers, devices), devices, folder / "cpu", setting("SIGNOFF_HEADER"),
                               setting("SIGNOFF_NETLIST"), jobs=count)
    body = trimsearch.front_end(((0, 0), (0, 0)), calibrate=True, tones=False, blocker=True)
    logs = runner.run([(f"on_{index}", body, f"tran 10p {STOP_NS}n 0\nrusage time") for index in range(count)])
    for index, log in enumerate(logs):
        value = re.findall(r"Total analysis time \(seconds\) = (\S+)", log)
        if not value:
            raise SystemExit("decision_window: no analysis time in a log")
        print(f"side_by_side_{count}_run_{index}_analysis_s = {value[-1]}")


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "side_by_side":
        side_by_side(int(sys.argv[2]))
        return
    if len(sys.argv) > 1:
        # replay FOLDER CORNER SIGMA_UV OFFSET_UV, on the logs of an earlier run of this bench
        folder, corner, sigma_uv, offset_uv = sys.argv[1:5]
        replay(folder, corner, float(sigma_uv) * 1e-6, float(offset_uv) * 1e-6)
        return
    corner = setting("SIGNOFF_CORNER")
    folder = Path(setting("SIGNOFF_DIR"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")

    figures, sense, sigma, results = calibration.corner_model(folder / "model", header, netlist, corner, [DRAW])
    model = results[DRAW]
    print(f"sense_sample_sigma_uv = {sigma * 1e6:.3f}")
    print(f"model_gain_db = {model.gain_db:.3f}")
    print(f"model_iip3_dbm = {model.iip3_dbm:.3f}")
    for channel in "iq":
        print(f"model_code_{channel} = {model.code[channel]}")

    devices = draws.mixer_devices(draws.read_netlist(netlist))
    mixers = draws.instances_of(draws.read_netlist(ROOT / "cells/sapiq.sp"), "sapiq", "mixer")
    sample = draws.draw(DRAW, mixers, devices)
    runner = trimsearch.Runner(sample, devices, folder / "draw", header, netlist)
    print(f"sense_offset_uv = {sample.sense_offset_v * 1e6:.3f}")

    # every window from the same runs
    measured = {}

    def measure_all(code):
        key = tuple(trimsearch.signed(part) for part in code)
        if key not in measured:
            jobs = [("blocker_off", trimsearch.front_end(code, calibrate=True, tones=False), control(OFF_STARTS_NS))]
            for phase in (0, 180):
                jobs.append((f"blocker_on_{phase}",
                             trimsearch.front_end(code, calibrate=True, tones=False, blocker=True, phase=phase),
                             control(ON_STARTS_NS)))
            off, on_0, on_180 = runner.run(jobs)
            measured[key] = (levels(off, OFF_STARTS_NS), levels(on_0, ON_STARTS_NS), levels(on_180, ON_STARTS_NS))
        return measured[key]

    def measure(code):
        off, on_0, on_180 = measure_all(code)
        return {channel: (on_0[channel, 75] + on_180[channel, 75]) / 2 - off[channel, 75] for channel in "iq"}

    # today's windows pick the codes, and every other window pair is judged on their runs
    trimsearch.search(measure, sample.sense_offset_v,
                      noise.Comparisons(DRAW, corner, sigma, calibration.STOP_S, calibration.TAU_AZ_S))
    replay(folder / "draw", corner, sigma, sample.sense_offset_v)

    # CPU of a decision run by its length, at code zero
    jobs = []
    for stop in STOPS_FOR_CPU_NS:
        jobs.append((f"cpu_off_{stop}", trimsearch.front_end(((0, 0), (0, 0)), calibrate=True, tones=False),
                     f"tran 10p {stop}n 0\nrusage time"))
        jobs.append((f"cpu_on_{stop}", trimsearch.front_end(((0, 0), (0, 0)), calibrate=True, tones=False, blocker=True),
                     f"tran 10p {stop}n 0\nrusage time"))
    for (name, _, _), log in zip(jobs, runner.run(jobs)):
        value = re.findall(r"Total analysis time \(seconds\) = (\S+)", log)
        if not value:
            raise SystemExit(f"decision_window: no analysis time in the log of {name}")
        print(f"{name}_analysis_s = {value[-1]}")


if __name__ == "__main__":
    main()
