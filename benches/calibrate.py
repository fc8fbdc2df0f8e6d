import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import calibration  # noqa: E402
import draws        # noqa: E402
import noise        # noqa: E402
import spectrum     # noqa: E402
import trimsearch   # noqa: E402

CALIBRATED_DRAWS = range(1, 101)
PEAK_DRAWS = range(1, 201)
CYCLE_LIMIT = 40000
# The model's margin is least at ss_hot, so its least-calibrated draw runs there on transistors
# beside the worst draw.
LEAST_CALIBRATED_AT = "ss_hot"


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"calibration: {name} is not set")
    return value


# MODEL
def print_model(figures, sense, sigma, results):
    for name, value in figures.items():
        print(f"coefficient_{name} = {value:.6g}")
    for name, value in sense.items():
        print(f"{'' if name.startswith('onset_') else 'sense_'}{name} = {value:.6g}")
    print("The sense noise is an estimate from .noise, because ngspice has no periodic noise analysis.")
    print(f"sense_sample_sigma_uv = {sigma * 1e6:.3f}")

    calibrated = [results[seed] for seed in CALIBRATED_DRAWS]
    least = min(calibrated, key=lambda result: result.calibrated_dbm)
    slowest = max(calibrated, key=lambda result: result.cycles)
    worst = min(calibrated, key=lambda result: result.uncalibrated_dbm)
    undone = [result.seed for result in calibrated if not result.done]
    near = [results[seed].near_peak for seed in PEAK_DRAWS]

    print(f"model_gain_db = {calibrated[0].gain_db:.3f}")
    print(f"model_iip3_dbm = {calibrated[0].iip3_dbm:.3f}")
    print(f"model_iip2_uncal_min_dbm = {worst.uncalibrated_dbm:.3f}")
    print(f"model_iip2_uncal_min_draw = {worst.seed}")
    print(f"model_iip2_cal_min_dbm = {least.calibrated_dbm:.3f}")
    print(f"model_iip2_cal_min_draw = {least.seed}")
    print(f"model_cal_cycles_max = {slowest.cycles:.0f}")
    print(f"model_cal_cycles_max_draw = {slowest.seed}")
    print(f"model_draws_over_{CYCLE_LIMIT}_cycles = {sum(result.cycles > CYCLE_LIMIT for result in calibrated)}")
    print(f"model_draws_not_done = {len(undone)}")
    print(f"model_near_peak_pct = {100 * sum(near) / len(near):.1f}")
    if undone:
        raise SystemExit(f"calibration: draws {undone} did not finish within {calibration.STOP_CYCLES} cycles")
    return worst, least


# TRANSISTORS
def transistors(sample, devices, folder, header, netlist, comparison_noise, onset_v):
    """One draw on transistors: its trim search with its own noise and the onset's error of each
    channel, and its records at code zero and at the found code."""
    runner = trimsearch.Runner(sample, devices, folder, header, netlist)
    # the uncalibrated record needs no decision, so it runs beside the search, and the calibrated
    # record beside the resolution check
    uncalibrated = runner.start_two_tone("uncal", ((0, 0), (0, 0)), trimsearch.UNCALIBRATED_STEP_PS)
    calibrated = []
    try:
        found = trimsearch.search(runner.shifts, sample.sense_offset_v, comparison_noise, resolve_now=False,
                                  onset_v=onset_v)
        calibrated = runner.start_two_tone("cal", (found.code["i"], found.code["q"]), trimsearch.CALIBRATED_STEP_PS)
        found.resolution = trimsearch.resolve(found.decisions, trimsearch.biases(sample.sense_offset_v, onset_v),
                                              runner.check_shifts)
    except BaseException:
        for _, process in uncalibrated + calibrated:
            process.kill()
        raise
    before = runner.two_tone("uncal", uncalibrated)
    after = runner.two_tone("cal", calibrated)
    return found, before, after, runner.count


def print_draw(label, model, found, before, after, runs):
    print(f"draw_{label} = {model.seed}")
    for channel, (tone_before, tone_after) in zip("iq", zip(before, after)):
        print(f"model_code_{channel}_{label} = {model.code[channel]}")
        print(f"onset_{channel}_{label}_uv = {model.onset_v[channel] * 1e6:.3f}")
        print(f"code_{channel}_{label} = {trimsearch.signed(found.code[channel])}")
        print(f"comparisons_{channel}_{label} = {found.comparisons[channel]}")
        print(f"model_iip2_uncal_{channel}_{label}_dbm = {model.iip2_uncal_dbm[channel]:.3f}")
        print(f"model_iip2_cal_{channel}_{label}_dbm = {model.iip2_cal_dbm[channel]:.3f}")
        print(f"iip2_uncal_{channel}_{label}_dbm = {tone_before.iip2.dbm:.3f}")
        print(f"iip2_cal_{channel}_{label}_dbm = {tone_after.iip2.dbm:.3f}")
        print(f"iip2_cal_{channel}_{label}_bound = {int(tone_after.iip2.bound)}")
    print(f"search_cycles_{label} = {found.cycles}")
    print(f"shift_measurements_{label} = {found.runs}")
    print(f"ngspice_runs_{label} = {runs}")
    for channel in "iq":
        for code, shift in sorted(found.shifts[channel].items()):
            name = f"{'m' if code < 0 else 'p'}{abs(code)}"
            print(f"shift_{channel}_{label}_code_{name}_uv = {shift * 1e6:.3f}")
    resolution = found.resolution
    print(f"decision_resolution_uv_{label} = {resolution.resolution_v * 1e6:.3f}")
    print(f"decision_check_cpu_{label}_s = {resolution.cpu_s:.1f}")
    for channel in "iq":
        print(f"decision_check_code_{channel}_{label} = {resolution.codes[channel]}")
        print(f"decision_change_{channel}_{label}_uv = {resolution.change_v[channel] * 1e6:.3f}")
        print(f"code_step_{channel}_{label}_uv = {resolution.step_v[channel] * 1e6:.3f}")
        print(f"decision_resolution_{channel}_{label}_codes = {resolution.resolution_v / resolution.step_v[channel]:.3f}")
        unresolved = resolution.unresolved[channel]
        print(f"unresolved_decisions_{channel}_{label} = {len(unresolved)}")
        for code, level in unresolved:
            print(f"# {channel.upper()} decision at code {code:+d} of the {label} draw is unresolved: "
                  f"shift plus offset {level * 1e6:+.3f} uV")


# NULL AND PEAK IN CODES
# A code past the last one is no null or peak within reach.
LAST_CODE = 31


class NoFigure(Exception):
    pass


def within_reach(code, what):
    if abs(code) > LAST_CODE + 0.5:
        raise NoFigure(f"the {what} lies past code {LAST_CODE} on its load")
    return code


def measured_null(shifts, coefficients):
    """DC null of a mixer from the search's shifts (signed code -> V), interpolated in the trim
    between the two neighbouring measured codes whose shifts differ in sign."""
    points = sorted((calibration.trim_of_code(code, coefficients), shift) for code, shift in shifts.items())
    crossings = []
    for (trim_a, shift_a), (trim_b, shift_b) in zip(points, points[1:]):
        if shift_a == 0:
            crossings.append(trim_a)
        elif shift_a * shift_b < 0:
            crossings.append(trim_a - shift_a * (trim_b - trim_a) / (shift_b - shift_a))
    if points and points[-1][1] == 0:
        crossings.append(points[-1][0])
    if not crossings:
        raise NoFigure(f"the measured shifts of codes {sorted(shifts)} never change sign")
    if len(crossings) > 1:
        raise NoFigure(f"the measured shifts of codes {sorted(shifts)} change sign more than once")
    return within_reach(calibration.code_of_trim(crossings[0], coefficients), "DC null")


def measured_peak(before, after, code, coefficients):
    """IIP2 peak of a mixer from its IM2 phasor at the beat at code zero (before) and at the found code (after).

    The IM2 is taken as linear in the trim, so the two complex points fix it, and its magnitude is
    least where the trim's part cancels the part at code zero along the trim's phase.
    """
    for name, beat in (("code zero", before), (f"code {code}", after)):
        if beat.bound:
            raise NoFigure(f"the IM2 of the record at {name} lies {beat.margin_db:.1f} dB over its floor")
    if code == 0:
        raise NoFigure("both records are at code zero, so they fix no slope")
    slope = (after.phasor - before.phasor) / calibration.trim_of_code(code, coefficients)
    trim = -(slope.conjugate() * before.phasor).real / abs(slope) ** 2
    return within_reach(calibration.code_of_trim(trim, coefficients), "IIP2 peak")


def print_codes(label, model, shifts, code, beats_before, beats_after, coefficients):
    """The model's and the transistors' DC null and IIP2 peak of each mixer, in codes, and their errors."""
    errors = {"null": [], "peak": []}
    for channel, before, after in zip("iq", beats_before, beats_after):
        model_codes = {"null": model.null[channel], "peak": model.peak_fine[channel]}
        measured = {}
        try:
            measured["null"] = measured_null(shifts[channel], coefficients)
        except NoFigure as reason:
            print(f"null_code_{channel}_{label} has no figure because {reason}")
        try:
            measured["peak"] = measured_peak(before, after, code[channel], coefficients)
        except NoFigure as reason:
            print(f"peak_code_{channel}_{label} has no figure because {reason}")
        for kind in ("null", "peak"):
            try:
                within_reach(model_codes[kind], f"model's {kind}")
            except NoFigure as reason:
                print(f"model_{kind}_code_{channel}_{label} has no figure because {reason}")
                continue
            print(f"model_{kind}_code_{channel}_{label} = {model_codes[kind]:.2f}")
            if kind in measured:
                print(f"{kind}_code_{channel}_{label} = {measured[kind]:.2f}")
                errors[kind].append(model_codes[kind] - measured[kind])
                print(f"{kind}_error_codes_{channel}_{label} = {errors[kind][-1]:.2f}")
    for kind, found in errors.items():
        if len(found) == 2:
            print(f"{label}_{kind}_error_codes = {max(abs(error) for error in found):.2f}")
        else:
            print(f"{label}_{kind}_error_codes has no figure because a channel has none")


def main():
    corner = setting("SIGNOFF_CORNER")
    folder = Path(setting("SIGNOFF_DIR"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")

    figures, sense, sigma, results = calibration.corner_model(folder / "model", header, netlist, corner, PEAK_DRAWS,
                                                              swing=True)
    calibration.write_table(folder / "draws.csv", results)
    worst, least = print_model(figures, sense, sigma, results)

    chosen = {"worst": worst}
    if corner == LEAST_CALIBRATED_AT and least.seed != worst.seed:
        chosen["least"] = least

    devices = draws.mixer_devices(draws.read_netlist(netlist))
    mixers = draws.instances_of(draws.read_netlist(ROOT / "cells/sapiq.sp"), "sapiq", "mixer")

    def measure(label, model):
        comparison_noise = noise.Comparisons(model.seed, corner, sigma, calibration.STOP_S, calibration.TAU_AZ_S)
        return transistors(draws.draw(model.seed, mixers, devices), devices, folder / f"draw_{label}", header,
                           netlist, comparison_noise, model.onset_v)

    with ThreadPoolExecutor(len(chosen)) as pool:
        futures = {label: pool.submit(measure, label, model) for label, model in chosen.items()}
        measured = {label: future.result() for label, future in futures.items()}

    worse = {}
    for label, (found, before, after, runs) in measured.items():
        print_draw(label, chosen[label], found, before, after, runs)
        worse[label] = tuple(spectrum.worse_intercept(i.iip2, q.iip2) for i, q in (before, after))
        print(f"iip2_uncal_{label}_dbm = {worse[label][0].dbm:.3f}")
        print(f"iip2_uncal_{label}_bound = {int(worse[label][0].bound)}")
        print(f"iip2_cal_{label}_dbm = {worse[label][1].dbm:.3f}")
        print(f"iip2_cal_{label}_bound = {int(worse[label][1].bound)}")
        records = [spectrum.read_beats(folder / f"draw_{label}" / f"{name}.dat", trimsearch.TONE_DBM)
                   for name in ("uncal", "cal")]
        code = {channel: trimsearch.signed(found.code[channel]) for channel in "iq"}
        print_codes(label, chosen[label], found.shifts, code, *records, figures)
    for label, (before, _) in worse.items():
        if before.bound:
            raise SystemExit(f"calibration: the uncalibrated IIP2 of the {label} draw is floor-limited, so its lift is no figure")

    before, after = worse["worst"]
    print(f"worst_iip2_cal_dbm = {min(cal.dbm for _, cal in worse.values()):.3f}")
    print(f"worst_lift_db = {after.dbm - before.dbm:.3f}")
    print(f"worst_model_error_db = {abs(worst.uncalibrated_dbm - before.dbm):.3f}")
    if "least" in worse:
        before_least, after_least = worse["least"]
        print(f"least_lift_db = {after_least.dbm - before_least.dbm:.3f}")
        print(f"least_model_error_db = {abs(least.uncalibrated_dbm - before_least.dbm):.3f}")


if __name__ == "__main__":
    main()
