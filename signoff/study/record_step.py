import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import draws       # noqa: E402
import spectrum    # noqa: E402
import trimsearch  # noqa: E402

COMPRESSION_STEPS_PS = (2, 3, 4, 5)  # as in twotone_step.sp, in its order
DRAW = 100  # the model's lowest uncalibrated draw at every corner in the CI run of commit 29127ed
CODE_ZERO = ((0, 0), (0, 0))
UNCALIBRATED_BATCHES_PS = ((2, 4), (5,))  # records run side by side


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"record_step: {name} is not set")
    return value


def rusage_figures(log, count, source):
    """Transient time, timepoints and the process's total time of each of the last count rusage prints.

    The ngspice here prints its total as elapsed time, not CPU time, so the kind of the total is
    returned too."""
    found = [re.findall(pattern, log, re.M) for pattern in (r"^Transient analysis time = (\S+)",
                                                            r"^Transient timepoints = (\S+)",
                                                            r"^Total (?:CPU|elapsed) time \(seconds\) = (\S+)")]
    if any(len(values) < count for values in found):
        raise SystemExit(f"record_step: {source} holds fewer than {count} rusage prints")
    kinds = set(re.findall(r"^Total (CPU|elapsed) time \(seconds\)", log, re.M))
    if len(kinds) != 1:
        raise SystemExit(f"record_step: {source} mixes CPU and elapsed totals")
    return [[float(value) for value in values[-count:]] for values in found] + [kinds.pop().lower()]


# COMPRESSION RECORD
def compression(folder):
    settings = spectrum.read_settings(folder / "twotone.set")
    pin = settings.need("pin_dbm")
    pin_high = settings.need("pin_high_dbm")
    source_ohm = settings.need("source_ohm")
    record_ns = settings.need("record_ns")
    tone = spectrum.TONE1_HZ

    # two-tone reference, checked as the twotone bench checks it
    two_path = folder / "twotone.dat"
    two = spectrum.read_iq(two_path, record_ns)
    reference = {}
    for channel, channel_spectrum in zip("iq", two):
        spectrum.two_tone(channel_spectrum, pin, channel=f"{channel.upper()} of {two_path}")
        reference[channel] = spectrum.conversion_gain_db(channel_spectrum.amplitude(tone), pin, source_ohm)
        print(f"twotone_gain_{channel}_db = {reference[channel]:.4f}")

    gains = {}
    for step in COMPRESSION_STEPS_PS:
        path = folder / f"compress_{step}ps.dat"
        high = spectrum.read_iq(path, record_ns)
        for channel, channel_spectrum in zip("iq", high):
            gains[step, channel] = spectrum.tone_gain_db(channel_spectrum, tone, pin_high, source_ohm,
                                                         f"{channel.upper()} of {path}")
        for channel in "iq":
            print(f"compress_{step}ps_gain_{channel}_db = {gains[step, channel]:.4f}")
            print(f"compress_{step}ps_gain_{channel}_change_db = {gains[step, channel] - gains[2, channel]:.4f}")
        lost = {channel: reference[channel] - gains[step, channel] for channel in "iq"}
        print(f"compress_{step}ps_compression_i_db = {lost['i']:.4f}")
        print(f"compress_{step}ps_compression_q_db = {lost['q']:.4f}")
        print(f"compress_{step}ps_compression_db = {max(lost.values()):.4f}")

    # CPU of each record
    # The first record's process CPU also holds the deck's parse, operating point and start runs.
    names = ["twotone_2ps"] + [f"compress_{step}ps" for step in COMPRESSION_STEPS_PS]
    log_path = folder / "run.log"
    if not log_path.exists():
        raise SystemExit(f"record_step: no {log_path}")
    times, points, totals, kind = rusage_figures(log_path.read_text(errors="replace"), len(names), log_path)
    previous = 0.0
    for name, time, count, total in zip(names, times, points, totals):
        print(f"{name}_trantime_s = {time:.1f}")
        print(f"{name}_timepoints = {count:.0f}")
        print(f"{name}_process_{kind}_s = {total - previous:.1f}")
        previous = total


# UNCALIBRATED RECORD OF A DRAW
class TimedRunner(trimsearch.Runner):
    """The worst bench's runner, with the transient's own time printed at the end of each deck."""

    def start(self, jobs):
        return super().start([(name, body, f"{control}\nrusage trantime tranpoints totalcputime")
                              for name, body, control in jobs])


def reap(started):
    """Wait for started decks and return the user and system CPU of each process."""
    used = []
    for _, process in started:
        _, status, usage = os.wait4(process.pid, 0)
        # Popen.wait keeps a set returncode, so the runner still sees a failed run.
        process.returncode = os.waitstatus_to_exitcode(status)
        used.append(usage.ru_utime + usage.ru_stime)
    return used


def uncalibrated():
    folder = Path(setting("SIGNOFF_DIR"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")

    devices = draws.mixer_devices(draws.read_netlist(netlist))
    mixers = draws.instances_of(draws.read_netlist(ROOT / "cells/sapiq.sp"), "sapiq", "mixer")
    sample = draws.draw(DRAW, mixers, devices)
    runner = TimedRunner(sample, devices, folder / "draw", header, netlist, jobs=2)
    print(f"draw = {DRAW}")

    results = {}
    for batch in UNCALIBRATED_BATCHES_PS:
        started = {step: runner.start_two_tone(f"uncal_{step}ps", CODE_ZERO, step) for step in batch}
        try:
            used = {step: reap(part)[0] for step, part in started.items()}
        except BaseException:
            for part in started.values():
                for _, process in part:
                    if process.returncode is None:
                        process.kill()
            raise
        for step, part in started.items():
            tones = runner.two_tone(f"uncal_{step}ps", part)
            deck = part[0][0]
            times, points, _, _ = rusage_figures(deck.with_suffix(".log").read_text(errors="replace"), 1, deck.name)
            results[step] = (tones, used[step], times[0], points[0])

    reference = results[min(results)][0]
    for step, (tones, used, time, count) in sorted(results.items()):
        for channel, channel_tones, reference_tones in zip("iq", tones, reference):
            iip2 = channel_tones.iip2
            print(f"uncal_{step}ps_iip2_{channel}_dbm = {iip2.dbm:.3f}")
            print(f"uncal_{step}ps_iip2_{channel}_bound = {int(iip2.bound)}")
            print(f"uncal_{step}ps_iip2_{channel}_change_db = {iip2.dbm - reference_tones.iip2.dbm:.3f}")
            print(f"uncal_{step}ps_im2_above_floor_{channel}_db = {iip2.margin_db:.2f}")
            print(f"uncal_{step}ps_iip3_{channel}_dbm = {channel_tones.iip3.dbm:.3f}")
            print(f"uncal_{step}ps_floor_{channel}_db = {channel_tones.floor_db:.2f}")
        print(f"uncal_{step}ps_trantime_s = {time:.1f}")
        print(f"uncal_{step}ps_timepoints = {count:.0f}")
        print(f"uncal_{step}ps_process_cpu_s = {used:.1f}")


def main():
    if sys.argv[1:] == ["compression"]:
        try:
            compression(Path(setting("SIGNOFF_DIR")))
        except spectrum.MeasureError as error:
            raise SystemExit(f"record_step: {error}") from None
    elif sys.argv[1:] == ["uncalibrated"]:
        try:
            uncalibrated()
        except spectrum.MeasureError as error:
            raise SystemExit(f"record_step: {error}") from None
    else:
        raise SystemExit("usage: record_step.py {compression|uncalibrated}")


if __name__ == "__main__":
    main()
