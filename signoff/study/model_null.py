import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import calibrate    # noqa: E402
import calibration  # noqa: E402
import draws        # noqa: E402
import spectrum     # noqa: E402
import trimsearch   # noqa: E402


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model_null: {name} is not set")
    return value


def printed(log):
    values = {}
    for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", log, re.M):
        values[name] = float(value)
    return values


def prefixed(values, prefix):
    return {name[len(prefix):]: value for name, value in values.items() if name.startswith(prefix)}


def measured_search(text, values, label):
    """The search's shifts (signed code -> V) and found codes of one draw, as an earlier run printed them."""
    shifts = {"i": {}, "q": {}}
    for channel, sign, magnitude, shift in re.findall(rf"^shift_([iq])_{label}_code_([pm])(\d+)_uv = (\S+)$", text, re.M):
        shifts[channel][(-1 if sign == "m" else 1) * int(magnitude)] = float(shift) * 1e-6
    return shifts, {channel: round(values[f"code_{channel}_{label}"]) for channel in "iq"}


# EARLIER RUN
# The model's null and peak of the draws that an earlier calibration run measured, against that
# run's shifts and records: the coefficients, sense figures, codes and shifts are read from its
# command.log, and the model runs again on today's model/sapiq.va.
def earlier_run(reference):
    """An earlier calibration run at this corner: its folder, log text, printed values, draw labels
    and draws."""
    corner = setting("SIGNOFF_CORNER")
    source = Path(reference) / corner
    log = source / "command.log"
    if not log.exists():
        raise SystemExit(f"model_null: {log} is missing")
    text = log.read_text()
    values = printed(text)
    labels = [label for label in ("worst", "least") if f"draw_{label}" in values]
    devices = draws.mixer_devices(draws.read_netlist(setting("SIGNOFF_NETLIST")))
    mixers = draws.instances_of(draws.read_netlist(ROOT / "cells/sapiq.sp"), "sapiq", "mixer")
    samples = [draws.draw(round(values[f"draw_{label}"]), mixers, devices) for label in labels]
    return corner, source, text, values, labels, samples


def earlier(reference):
    folder = Path(setting("SIGNOFF_DIR"))
    corner, source, text, values, labels, samples = earlier_run(reference)
    figures = prefixed(values, "coefficient_")
    sense = prefixed(values, "sense_")
    sigma = values["sense_sample_sigma_uv"] * 1e-6
    results = calibration.run(folder / "model", corner, figures, sense, samples, sigma)

    for label, sample in zip(labels, samples):
        model = results[sample.seed]
        print(f"draw_{label} = {sample.seed}")
        shifts, code = measured_search(text, values, label)
        for channel in "iq":
            print(f"model_peak_integer_{channel}_{label} = {model.peak[channel]}")
        records = [spectrum.read_beats(source / f"draw_{label}" / f"{name}.dat", trimsearch.TONE_DBM)
                   for name in ("uncal", "cal")]
        calibrate.print_codes(label, model, shifts, code, *records, figures)


# BEAT BY MECHANISM
# The coefficient set again with the receive-mode beat runs, and the earlier run's draws on the
# model twice: with the beat by mechanism, and with the beat in the shape of a load skew.
def beats(reference):
    import coefficients

    folder = Path(setting("SIGNOFF_DIR"))
    corner, source, text, values, labels, samples = earlier_run(reference)
    sense = prefixed(values, "sense_")
    sigma = values["sense_sample_sigma_uv"] * 1e-6

    # two ngspice runs at once, so that the study shares the machine
    coefficients.JOBS = 2
    figures = coefficients.measure(folder / "coefficients", setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"),
                                   beats=True)
    for name, value in figures.items():
        print(f"coefficient_{name} = {value:.6g}")
    skew_shape = {name: value for name, value in figures.items() if not name.startswith("beat_")}

    for form, chosen in (("mechanism", figures), ("skew", skew_shape)):
        results = calibration.run(folder / f"model_{form}", corner, chosen, sense, samples, sigma)
        for label, sample in zip(labels, samples):
            shifts, code = measured_search(text, values, label)
            records = [spectrum.read_beats(source / f"draw_{label}" / f"{name}.dat", trimsearch.TONE_DBM)
                       for name in ("uncal", "cal")]
            model = results[sample.seed]
            for channel in "iq":
                print(f"model_iip2_uncal_{channel}_{label}_{form}_dbm = {model.iip2_uncal_dbm[channel]:.3f}")
            calibrate.print_codes(f"{label}_{form}", model, shifts, code, *records, figures)


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "earlier":
        earlier(sys.argv[2])
    elif len(sys.argv) == 3 and sys.argv[1] == "beats":
        beats(sys.argv[2])
    else:
        raise SystemExit("model_null: give earlier FOLDER or beats FOLDER")
