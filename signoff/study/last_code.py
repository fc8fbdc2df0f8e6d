import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches"), str(Path(__file__).resolve().parent)]

import calibrate    # noqa: E402
import calibration  # noqa: E402
import draws        # noqa: E402
import iip2_code    # noqa: E402
import model_null   # noqa: E402
import noise        # noqa: E402
import schedule     # noqa: E402
import trimsearch   # noqa: E402

CODES = range(-31, 32)
DRAWS = calibrate.PEAK_DRAWS
JOBS = 2
TABLE_NAME = "model-codes.csv"
FROZEN_NAME = "frozen.csv"
TABLE_COLUMNS = ["draw", "code", "shift_i_uv", "shift_q_uv", "iip2_i_dbm", "iip2_q_dbm"]
STATIC = ["null_i", "null_q", "peak_fine_i", "peak_fine_q", "peak_i", "peak_q"]


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"last_code: {name} is not set")
    return value


# VARIANTS
# votes: calctrl's VOTES for the sign and for magnitude bits 4 to 0. split: with bit 0 rejected
# by a vote that still held this many comparisons agreeing with the sign, its trial code stays.
# rounding: calctrl's rounding step (trimsearch.channel_search) with this many comparisons at each
# of its two codes, 0 for none. Every variant starts from the rule before that step was calctrl's
# (WAIT_CODE 500, floor).
@dataclass(frozen=True)
class Variant:
    name: str
    votes: tuple = (7, 7, 7, 7, 7, 7)
    wait_code: int = 500
    split: int = 0
    rounding: int = 0


VARIANTS = [
    Variant("floor"),
    Variant("split_2", split=2),
    Variant("round_3", rounding=3),
    Variant("round_4", rounding=4),
    Variant("votes_5_3_3_5_9_11", votes=(5, 3, 3, 5, 9, 11)),
    Variant("votes_5_3_3_5_7_9_round_3", votes=(5, 3, 3, 5, 7, 9), rounding=3),
    Variant("wait_260", wait_code=260),
    Variant("wait_150", wait_code=150),
    Variant("wait_260_round_3", wait_code=260, rounding=3),
    Variant("wait_260_round_4", wait_code=260, rounding=4),
    Variant("wait_260_votes_5_3_3_7_9_11_round_4", votes=(5, 3, 3, 7, 9, 11), wait_code=260, rounding=4),
]
# The shift a code scaled against the noise and offset, for the raised calibration-mode gain.
SCALES = (1.0, 2.5)
# Each draw is searched on its own noise record and on REPEATS - 1 more, seeded with the corner's
# name and the repeat, so that the variants' figures rest on more than one noise sample a draw.
REPEATS = 5
# variants replayed on the earlier run's transistor shifts
TRANSISTOR_VARIANTS = ("floor", "split_2", "round_3", "wait_260_round_3", "wait_260_round_4")


@contextmanager
def rule(name, value):
    """calctrl's parameter `name` in model/schedule.py set to value while the block runs."""
    before = getattr(schedule, name)
    setattr(schedule, name, value)
    try:
        yield
    finally:
        setattr(schedule, name, before)


# MODEL AT EVERY CODE
def model_codes(folder, figures, sense, samples):
    """Each draw's shift and IIP2 of both mixers at every code, and its null and peaks, from op decks
    of model instances (iip2_code.model_deck with Q at the code of I)."""
    def one(sample):
        return sample.seed, iip2_code.run_model(folder / f"draw_{sample.seed:03d}", figures, sense, sample, CODES,
                                                code_q=None)

    with ThreadPoolExecutor(JOBS) as pool:
        found = dict(pool.map(one, samples))
    table, static = {}, {}
    for seed, outputs in found.items():
        table[seed] = {code: {name: outputs[code, name] for name in ("shift_i", "shift_q", "iip2_i", "iip2_q")}
                       for code in CODES}
        for name in STATIC:
            values = {outputs[code, name] for code in CODES}
            if max(values) - min(values) > 1e-6:
                raise SystemExit(f"last_code: the model's {name} of draw {seed} moves with the code")
            static[seed] = static.get(seed, {}) | {name: outputs[0, name]}
    return table, static


def write_table(path, table, static):
    with open(path, "w", newline="") as out:
        rows = csv.writer(out)
        rows.writerow(TABLE_COLUMNS + STATIC)
        for seed in sorted(table):
            for code in CODES:
                point = table[seed][code]
                rows.writerow([seed, code, f"{point['shift_i'] * 1e6:.4f}", f"{point['shift_q'] * 1e6:.4f}",
                               f"{point['iip2_i']:.3f}", f"{point['iip2_q']:.3f}",
                               *(f"{static[seed][name]:.4f}" for name in STATIC)])


def read_table(path):
    table, static = {}, {}
    with open(path, newline="") as source:
        for row in csv.DictReader(source):
            seed, code = int(row["draw"]), int(row["code"])
            table.setdefault(seed, {})[code] = {"shift_i": float(row["shift_i_uv"]) * 1e-6,
                                                "shift_q": float(row["shift_q_uv"]) * 1e-6,
                                                "iip2_i": float(row["iip2_i_dbm"]), "iip2_q": float(row["iip2_q_dbm"])}
            static[seed] = {name: float(row[name]) for name in STATIC}
    return table, static


def shifts_of(points):
    return {channel: {code: point[f"shift_{channel}"] for code, point in points.items()} for channel in "iq"}


# COMPARISONS
class Comparison:
    """What a comparison adds to the shift: the draw's offset, its noise, and what is left of the
    code's DC steps through the sense low-pass between az falling and the latch."""

    def __init__(self, offset_v, noise, figures, tau_s):
        self.offset = offset_v
        self.noise = noise
        self.figures = figures
        self.tau = tau_s
        self.steps = []   # (time, change of the load's DC level)
        self.taken = []   # what each comparison added, since cleared

    def level(self, code):
        return -self.figures["load_current_a"] * self.figures["load_ohm"] * calibration.trim_of_code(code, self.figures)

    def change(self, time_s, before, after):
        if before != after:
            self.steps.append((time_s, self.level(after) - self.level(before)))

    def settling(self, az_s, latch_s):
        return sum(step * (math.exp(-(az_s - time) / self.tau) - math.exp(-(latch_s - time) / self.tau))
                   for time, step in self.steps)

    def __call__(self, az_s, latch_s):
        value = self.offset + self.noise(az_s, latch_s) + self.settling(az_s, latch_s)
        self.taken.append(value)
        return value


class Missing(Exception):
    pass


def look_up(shifts, code):
    if code not in shifts:
        raise Missing(code)
    return shifts[code]


# SEARCH OF ONE VARIANT
def calibrate_draw(variant, shifts, offset_v, record, figures, tau_s):
    """Both mixers by the variant's rule on one schedule, I and then Q: frozen signed codes and cycles."""
    frozen = {}
    with rule("WAIT_CODE", variant.wait_code), rule("ROUNDING", variant.rounding):
        timing = schedule.Timing()
        for channel in "iq":
            comparison = Comparison(offset_v, record, figures, tau_s)
            search = trimsearch.channel_search(comparison, timing)
            trial, result, decision, before = next(search), None, 0, None
            while result is None:
                if before:
                    comparison.change(timing.time(timing.last_latch), trimsearch.signed(before),
                                      trimsearch.signed(trial))
                shift = look_up(shifts[channel], trimsearch.signed(trial))
                comparison.taken.clear()
                # the rounding step's second code follows the last bit and takes no majority
                with rule("MAJORITY", (variant.votes[min(decision, len(variant.votes) - 1)] + 1) // 2):
                    before, (trial, result) = trial, trimsearch.advance(search, shifts[channel], trial)
                decision += 1
            code, _ = result
            if variant.split and before != code:
                agree = sum((shift + value > 0) == bool(code[0]) for value in comparison.taken)
                if agree >= variant.split:
                    code = before
            frozen[channel] = trimsearch.signed(code)
    return frozen, timing.cycles


# REPLAY OF TODAY'S RULE
def replay(shifts, offset_v, record):
    """trimsearch.search on the model's shifts: frozen signed codes and cycles."""
    def measure(code):
        return {channel: look_up(shifts[channel], trimsearch.signed(code[index]))
                for index, channel in enumerate("iq")}

    with rule("WAIT_CODE", 500), rule("ROUNDING", 0):
        found = trimsearch.search(measure, offset_v, record)
    return {channel: trimsearch.signed(found.code[channel]) for channel in "iq"}, found.cycles


def earlier_draws(path):
    with open(path, newline="") as source:
        return {int(row["draw"]): row for row in csv.DictReader(source)}


# FIGURES
def within(value):
    return abs(value) < calibration.OUT_OF_REACH_CODE


def near_peak(frozen, static):
    """Share of searches whose codes both lie within one code of the integer peak, in per cent."""
    near = [all(abs(codes[channel] - round(static[key[0]][f"peak_{channel}"])) <= 1 for channel in "iq")
            for key, codes in frozen.items()]
    return 100 * sum(near) / len(near)


def summary(variant, frozen, cycles, table, static):
    """Share near the integer peak, code less null and peak (signed, and outward from code zero), least
    calibrated IIP2, most cycles and searches over the limit, over every draw and noise record."""
    figures = {"near_peak_pct": near_peak(frozen, static)}
    for kind, name in (("null", "null"), ("peak", "peak_fine")):
        signed_errors, outward = [], []
        for key in frozen:
            for channel in "iq":
                target = static[key[0]][f"{name}_{channel}"]
                if within(target):
                    error = frozen[key][channel] - target
                    signed_errors.append(error)
                    outward.append(error * (1 if target >= 0 else -1))
        figures[f"{kind}_mean"] = float(np.mean(signed_errors))
        figures[f"{kind}_sd"] = float(np.std(signed_errors))
        figures[f"{kind}_outward_mean"] = float(np.mean(outward))
        figures[f"{kind}_count"] = len(signed_errors)
    least = min(((min(table[key[0]][frozen[key][channel]][f"iip2_{channel}"] for channel in "iq"), key[0])
                 for key in frozen))
    figures["iip2_cal_min_dbm"], figures["iip2_cal_min_draw"] = least
    figures["cycles_max"] = max(cycles.values())
    figures["cycles_max_own_record"] = max(count for key, count in cycles.items() if key[1] == 0)
    figures["searches_over_limit"] = sum(count > calibrate.CYCLE_LIMIT for count in cycles.values())
    figures["searches"] = len(cycles)
    return figures


def print_summary(name, figures):
    for key, value in figures.items():
        print(f"{name}_{key} = {value:.3f}" if isinstance(value, float) else f"{name}_{key} = {value}")


# TRANSISTORS
def worst_draw(variant, text, values, labels, samples, corner, sigma, figures, tau_s):
    """The variant on the shifts that the earlier run measured on transistors for its own draws."""
    for label, sample in zip(labels, samples):
        shifts, code = model_null.measured_search(text, values, label)
        record = noise.Comparisons(sample.seed, corner, sigma, calibration.STOP_S, calibration.TAU_AZ_S)
        try:
            found, cycles = calibrate_draw(variant, shifts, sample.sense_offset_v, record, figures, tau_s)
        except Missing as missing:
            print(f"transistor_{variant.name}_{label} needs the shift of code {missing.args[0]}, which the run did "
                  "not measure")
            continue
        for channel in "iq":
            print(f"transistor_{variant.name}_code_{channel}_{label} = {found[channel]}")
        print(f"transistor_{variant.name}_cycles_{label} = {cycles}")


def print_table(title, rows):
    print()
    print(f"# {title}")
    print(f"{'variant':40} {'near %':>7} {'code-null out':>13} {'sd':>5} {'code-peak out':>13} {'sd':>5} "
          f"{'IIP2 min':>8} {'cycles':>7} {'>40k':>4}")
    for variant, found in rows:
        print(f"{variant.name:40} {found['near_peak_pct']:7.1f} {found['null_outward_mean']:13.2f} "
              f"{found['null_sd']:5.2f} {found['peak_outward_mean']:13.2f} {found['peak_sd']:5.2f} "
              f"{found['iip2_cal_min_dbm']:8.2f} {found['cycles_max']:7d} {found['searches_over_limit']:4d}")
    print()


def main(reference, chosen=None):
    folder = Path(setting("SIGNOFF_DIR"))
    corner, source, text, values, labels, worst_samples = model_null.earlier_run(reference)
    figures = model_null.prefixed(values, "coefficient_")
    sense = model_null.prefixed(values, "sense_")
    sigma = values["sense_sample_sigma_uv"] * 1e-6
    tau = sense["lpf_tau_s"]
    print(f"reference = {source}")

    # model at every code
    devices = draws.mixer_devices(draws.read_netlist(setting("SIGNOFF_NETLIST")))
    mixers = draws.instances_of(draws.read_netlist(ROOT / "cells/sapiq.sp"), "sapiq", "mixer")
    samples = {seed: draws.draw(seed, mixers, devices) for seed in DRAWS}
    table_path = folder / TABLE_NAME
    table, static = model_codes(folder / "model", figures, sense, list(samples.values()))
    write_table(table_path, table, static)
    table, static = read_table(table_path)
    records = {(seed, repeat): noise.Comparisons(seed, corner if repeat == 0 else f"{corner} repeat {repeat}", sigma,
                                                 calibration.STOP_S, calibration.TAU_AZ_S)
               for seed in DRAWS for repeat in range(REPEATS)}

    # the floor rule against the earlier run's model with calctrl
    earlier = earlier_draws(source / "draws.csv")
    same_codes = same_cycles = 0
    for seed in DRAWS:
        found, cycles = replay(shifts_of(table[seed]), samples[seed].sense_offset_v, records[seed, 0])
        row = earlier[seed]
        codes_agree = all(found[channel] == int(row[f"code_{channel}"]) for channel in "iq")
        same_codes += codes_agree
        same_cycles += cycles == int(row["cycles"])
        if not codes_agree or cycles != int(row["cycles"]):
            print(f"replay_differs_draw_{seed}: codes {found['i']} {found['q']} against {row['code_i']} "
                  f"{row['code_q']}, cycles {cycles} against {row['cycles']}")
        peaks_agree = all(round(static[seed][f"peak_{channel}"]) == int(row[f"peak_{channel}"]) for channel in "iq")
        if not peaks_agree:
            print(f"peak_differs_draw_{seed}: {static[seed]['peak_i']:.0f} {static[seed]['peak_q']:.0f} against "
                  f"{row['peak_i']} {row['peak_q']}")
    print(f"replay_same_codes = {same_codes} of {len(DRAWS)}")
    print(f"replay_same_cycles = {same_cycles} of {len(DRAWS)}")

    # variants
    with open(folder / FROZEN_NAME, "w", newline="") as out:
        frozen_table = csv.writer(out)
        frozen_table.writerow(["scale", "variant", "draw", "repeat", "code_i", "code_q", "cycles"])
        for scale in SCALES:
            rows = []
            prefix = "" if scale == 1 else f"scaled_{scale:g}_"
            for variant in VARIANTS:
                frozen, cycles = {}, {}
                for seed, repeat in records:
                    shifts = {channel: {code: shift * scale for code, shift in found.items()}
                              for channel, found in shifts_of(table[seed]).items()}
                    key = seed, repeat
                    frozen[key], cycles[key] = calibrate_draw(variant, shifts, samples[seed].sense_offset_v,
                                                              records[key], figures, tau)
                    frozen_table.writerow([f"{scale:g}", variant.name, seed, repeat, frozen[key]["i"],
                                           frozen[key]["q"], cycles[key]])
                if variant.name == "floor" and scale == 1:
                    own = {key: codes for key, codes in frozen.items() if key[1] == 0}
                    print(f"floor_near_peak_own_record_pct = {near_peak(own, static):.1f}")
                found = summary(variant, frozen, cycles, table, static)
                print_summary(prefix + variant.name, found)
                rows.append((variant, found))
            print_table(f"shift a code scaled by {scale:g}" if scale != 1 else "the model's shift", rows)

    # transistors, the earlier run's own draws
    for label in labels:
        shifts, code = model_null.measured_search(text, values, label)
        print(f"draw_{label} = {values[f'draw_{label}']:.0f}")
        for channel in "iq":
            measured = " ".join(f"{found}:{shift * 1e6:.1f}" for found, shift in sorted(shifts[channel].items()))
            print(f"transistor_code_{channel}_{label} = {code[channel]} (shifts in uV by code {measured})")
    for variant in VARIANTS:
        if variant.name in (chosen or TRANSISTOR_VARIANTS):
            worst_draw(variant, text, values, labels, worst_samples, corner, sigma, figures, tau)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("last_code: give the earlier run's folder, and any variants for the transistor draws")
    main(sys.argv[1], sys.argv[2:] or None)
