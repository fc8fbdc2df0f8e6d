import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import calibration   # noqa: E402
import coefficients  # noqa: E402
import draws         # noqa: E402
import trimsearch    # noqa: E402

DRAW = 100  # the model's lowest uncalibrated draw at every corner in the CI run of commit 29127ed
CODE_Q = (1, 7)  # -7
CODES = range(8, 14)
MODEL_CODES = range(4, 18)
# iip2_i and shift_i do not depend on the sense path's parameters, so the logic bench's sense
# figures stand in for a sense-chain run.
SENSE_CASE = ROOT / "tests/cases/logic.toml"
CSV_NAME = "iip2-code.csv"
COLUMNS = ["code", "iip2_i_dbm", "iip2_i_bound", "shift_i_uv", "model_iip2_i_dbm", "model_shift_i_uv"]
TROUBLE = re.compile(r"^\s*(error|fatal)\b|timestep too small|interrupted|failed|no such vector", re.I)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"iip2_code: {name} is not set")
    return value


def tag(code):
    return f"{'m' if code < 0 else 'p'}{abs(code)}"


def trim_code(code):
    return (int(code < 0), abs(code))


# NULL AND PEAK
def nulls(codes, shifts):
    """Codes where the shift changes sign, by linear interpolation between neighbouring codes."""
    found = []
    for (code_a, shift_a), (code_b, shift_b) in zip(zip(codes, shifts), zip(codes[1:], shifts[1:])):
        if shift_a == 0:
            found.append(float(code_a))
        elif shift_a * shift_b < 0:
            found.append(code_a + (code_b - code_a) * shift_a / (shift_a - shift_b))
    return found


def peak(codes, iip2_dbm):
    """Vertex of a quadratic in the code fitted to the IM2 power, 10^(-IIP2/10), and its IIP2.

    The IM2 phasor at the beat is linear in the trim, so its power is a quadratic in the code
    whose least is the IIP2 peak. Each residual is taken relative to its point, so that the points
    near the peak weigh as much as those far from it.
    """
    power = 10 ** (-np.asarray(iip2_dbm, float) / 10)
    curve, slope, constant = np.polyfit(np.asarray(codes, float), power, 2, w=1 / power)
    if curve <= 0:
        raise SystemExit("iip2_code: the IM2 power has no least over the codes, so the IIP2 has no peak")
    vertex = -slope / (2 * curve)
    least = constant - slope * slope / (4 * curve)
    if least <= 0:
        raise SystemExit("iip2_code: the fitted IM2 power falls to zero, so the peak's IIP2 is no figure")
    return vertex, -10 * math.log10(least)


# MODEL
def model_deck(folder, figures, sense, sample, codes, code_q=CODE_Q):
    """One model instance a code of I, its trim held by a logic-high source, receive mode.

    Q is held at code_q, or with code_q None at the same code as I.
    """
    folder.mkdir(parents=True, exist_ok=True)
    if not calibration.OSDI.exists():
        raise SystemExit(f"iip2_code: {calibration.OSDI} is not built (make model)")

    def bits(code, channel):
        sign, magnitude = code
        return {f"t{channel}{bit}": (magnitude >> bit) & 1 for bit in range(5)} | {f"t{channel}5": sign}

    lines = [f"model of draw {sample.seed} at fixed codes of {'I and Q' if code_q is None else 'I'}",
             f".model sapiq_corner sapiq_model {calibration.assignments(calibration.model_parameters(figures, sense))}",
             "vhigh high 0 1",
             ""]
    prints = []
    for code in codes:
        level = bits(trim_code(code) if code_q is None else code_q, "q") | bits(trim_code(code), "i")
        inputs = " ".join("high" if level.get(name, 0) else "0" for name in calibration.MODEL_INPUTS)
        outputs = [f"{name}_{tag(code)}" for name in calibration.MODEL_OUTPUTS]
        lines += [f"nmodel_{tag(code)} {inputs} 0",
                  f"+ {' '.join(outputs)} sapiq_corner",
                  f"+ {calibration.assignments(calibration.draw_parameters(sample))}"]
        prints += [f"print v({node})" for node in outputs]
    lines += ["",
              ".control",
              f"pre_osdi {calibration.OSDI}",
              "set num_threads=1",
              "op",
              *prints,
              ".endc",
              ".end"]
    deck = folder / "model.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_model(folder, figures, sense, sample, codes, code_q=CODE_Q):
    """Every model output at each code of I, by code and output name."""
    deck = model_deck(folder, figures, sense, sample, codes, code_q)
    with open(deck.with_suffix(".log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    log = deck.with_suffix(".log").read_text()
    trouble = [line for line in log.splitlines() if TROUBLE.search(line)]
    if status or trouble:
        raise SystemExit(f"iip2_code: {deck.name} failed: {(trouble or ['exit code %d' % status])[0]}")
    values = {name.lower(): float(value) for name, value in re.findall(r"^v\((\w+)\)\s*=\s*(\S+)", log, re.M)}
    outputs = {}
    for code in codes:
        for name in calibration.MODEL_OUTPUTS:
            key = f"{name}_{tag(code)}"
            if key not in values or not math.isfinite(values[key]):
                raise SystemExit(f"iip2_code: {key} missing from the model run")
            outputs[code, name] = values[key]
    return outputs


# TRANSISTORS
def two_tones(runner, codes):
    """Receive-mode two-tone figures of I at each code, as many records at once as the runner runs."""
    tones = {}
    for first in range(0, len(codes), runner.jobs):
        started = {code: runner.start_two_tone(f"two_tone_{tag(code)}", (trim_code(code), CODE_Q),
                                               trimsearch.CALIBRATED_STEP_PS)
                   for code in codes[first:first + runner.jobs]}
        try:
            for code, records in started.items():
                tones[code] = runner.two_tone(f"two_tone_{tag(code)}", records)[0]
        except BaseException:
            for records in started.values():
                for _, process in records:
                    process.kill()
            raise
    return tones


# TABLE
def write_table(path, model, shifts, tones):
    with open(path, "w", newline="") as out:
        table = csv.writer(out)
        table.writerow(COLUMNS)
        for code in sorted(set(model) | set(shifts)):
            measured = code in shifts
            table.writerow([code,
                            f"{tones[code].iip2.dbm:.3f}" if measured else "",
                            int(tones[code].iip2.bound) if measured else "",
                            f"{shifts[code] * 1e6:.3f}" if measured else "",
                            f"{model[code]['iip2_i']:.3f}",
                            f"{model[code]['shift_i'] * 1e6:.3f}"])


def read_table(path):
    """The points of a run's CSV: transistor codes, IIP2 and shift, then model codes, IIP2 and shift."""
    with open(path, newline="") as source:
        rows = list(csv.DictReader(source))
    if not rows or list(rows[0]) != COLUMNS:
        raise SystemExit(f"iip2_code: {path} has no table of {', '.join(COLUMNS)}")
    measured = [row for row in rows if row["iip2_i_dbm"]]
    transistors = ([int(row["code"]) for row in measured], [float(row["iip2_i_dbm"]) for row in measured],
                   [float(row["shift_i_uv"]) for row in measured])
    model = ([int(row["code"]) for row in rows], [float(row["model_iip2_i_dbm"]) for row in rows],
             [float(row["model_shift_i_uv"]) for row in rows])
    return transistors, model


def marks(label, points):
    """Print the null over every code of a set of points and the peak over the transistor codes."""
    codes, iip2_dbm, shifts = points
    found = nulls(codes, shifts)
    if not found:
        raise SystemExit(f"iip2_code: the {label or 'transistor'} shift keeps its sign from code {codes[0]} to {codes[-1]}")
    fitted = [(code, value) for code, value in zip(codes, iip2_dbm) if code in CODES]
    if len(fitted) != len(CODES):
        raise SystemExit(f"iip2_code: the {label or 'transistor'} points lack codes of {CODES[0]} to {CODES[-1]}")
    vertex, top = peak(*zip(*fitted))
    print(f"{label}null_i_code = {found[0]:.2f}")
    print(f"{label}null_i_crossings = {len(found)}")
    print(f"{label}peak_i_code = {vertex:.2f}")
    print(f"{label}peak_i_dbm = {top:.2f}")


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")

    devices = draws.mixer_devices(draws.read_netlist(netlist))
    mixers = draws.instances_of(draws.read_netlist(ROOT / "cells/sapiq.sp"), "sapiq", "mixer")
    sample = draws.draw(DRAW, mixers, devices)

    # model
    figures = coefficients.measure(folder / "coefficients", header, netlist)
    for name, value in figures.items():
        print(f"coefficient_{name} = {value:.6g}")
    sense = tomllib.loads(SENSE_CASE.read_text())["sense"]
    outputs = run_model(folder / "model", figures, sense, sample, MODEL_CODES)
    model = {code: {name: outputs[code, name] for name in calibration.MODEL_OUTPUTS} for code in MODEL_CODES}
    print(f"draw = {DRAW}")
    print(f"code_q = {trimsearch.signed(CODE_Q)}")
    for code in MODEL_CODES:
        print(f"model_iip2_i_code_{tag(code)}_dbm = {model[code]['iip2_i']:.3f}")
        print(f"model_shift_i_code_{tag(code)}_uv = {model[code]['shift_i'] * 1e6:.3f}")
    print(f"model_best_i_code = {model[MODEL_CODES[0]]['peak_i']:.0f}")

    # transistors
    runner = trimsearch.Runner(sample, devices, folder / "draw", header, netlist)
    shifts = {}
    for code in CODES:
        shifts[code] = runner.shifts((trim_code(code), CODE_Q))["i"]
        print(f"shift_i_code_{tag(code)}_uv = {shifts[code] * 1e6:.3f}", flush=True)
    tones = two_tones(runner, CODES)
    for code in CODES:
        print(f"iip2_i_code_{tag(code)}_dbm = {tones[code].iip2.dbm:.3f}")
        print(f"iip2_i_code_{tag(code)}_bound = {int(tones[code].iip2.bound)}")
    print(f"ngspice_runs = {runner.count}")
    write_table(folder / CSV_NAME, model, shifts, tones)

    # nulls and peaks
    transistor_points, model_points = read_table(folder / CSV_NAME)
    marks("", transistor_points)
    marks("model_", model_points)
    bound = [code for code in CODES if tones[code].iip2.bound]
    if bound:
        print(f"# IIP2 at codes {bound} is floor-limited, so there it is a lower bound")


if __name__ == "__main__":
    main()
