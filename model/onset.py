"""The error that the blocker's start and stop leave in the sense path at the latch, and decisions taken with them, from benches/onset.sp."""

import re
from pathlib import Path

import sensechain

ROOT = Path(__file__).resolve().parent.parent

# CASES
# The beat's DC area at the start is A cos(phase) / (2 pi 40 MHz), and at the stop the same with
# the other sign, so phases 0 and 180 give the largest errors of either sign. calctrl stops the
# blocker on the edge that samples cmp and starts it 201 cycles later, a whole number of beat
# periods, so both edges of a comparison meet the beat at the same phase. The start is decided
# with shifts of 1.25 codes of either sign (40 uV at tt), and measured with no shift. The stop
# comes 12 us before az falls, with az high, and is measured alone. Two runs without the beat
# give the preamp's gain and its level with no shift, from which the errors are read.
PHASES = (0, 180)
DECISION_CODES = 1.25
GAIN_SHIFT_V = 2e-6
FIGURES = ["scale_v", "beat_i", "beat_q", "preamp_out", "lpf_out", "cmp"]
PARALLEL = 3
# The preamp output is read as linear up to about half the swing of stage 5, where a stage
# compresses by some 10 %.
LINEAR_V = 0.5
BEAT_TOLERANCE = 0.02


class OnsetError(Exception):
    """A case that gives no figure; figures holds what the runs did give."""

    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = figures or {}


def with_parameters(text, values):
    """The deck text with the named .param defaults replaced; a name the deck lacks fails."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b.*?\s){re.escape(name)}=\S+", re.M)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{name}={value:.9g}", text)
        if count != 1:
            raise OnsetError(f"benches/onset.sp sets {name} {count} times in its .param lines")
    return text


def cases(step_v):
    """(name, phase, shift in V, blocker edge or None) of every run: the decisions, then the error and gain runs."""
    found = []
    for phase in PHASES:
        for sign, label in ((1, "plus"), (-1, "minus")):
            found.append((f"decide_{phase}_{label}", phase, sign * DECISION_CODES * step_v, "start"))
    found += [(f"start_{phase}", phase, 0.0, "start") for phase in PHASES]
    found += [(f"stop_{phase}", phase, 0.0, "stop") for phase in PHASES]
    found += [("gain_plus", 0, GAIN_SHIFT_V, None), ("gain_minus", 0, -GAIN_SHIFT_V, None)]
    return found


def jobs(header, netlist, beat_v, step_v):
    base = sensechain.deck_text("onset", header, netlist)
    found = []
    for name, phase, shift, edge in cases(step_v):
        # the latch starts opposite to the right decision, so that a decision must flip it
        start = 0 if shift > 0 else 1
        text = with_parameters(base, {"beat": beat_v if edge else 0, "phase": phase, "shift": shift, "start": start,
                                      "stop": int(edge == "stop")})
        found.append((name, text, FIGURES))
    return found


def judge(results, beat_v, step_v):
    """The onset's figures from the runs' figures: each decision with the count of wrong ones, the
    error that the start and the stop of each phase leave in V (input-referred, less the
    preamp's level with no shift), their sum and its lowest and highest."""
    if not (step_v > 0 and beat_v > 0):
        raise OnsetError(f"code step {step_v} V and beat {beat_v} V must be positive")
    missing = [name for name, _, _, _ in cases(step_v) if name not in results]
    if missing:
        raise OnsetError(f"runs {missing} gave no figures")
    figures = {"onset_beat_v": beat_v, "onset_step_v": step_v, "onset_cpu_s": sum(cpu for _, cpu in results.values())}
    for name, _, _, edge in cases(step_v):
        if edge != "start":
            continue
        for channel in ("i", "q"):
            reached = results[name][0][f"beat_{channel}"]
            if abs(reached / beat_v - 1) > BEAT_TOLERANCE:
                raise OnsetError(f"{name}: the beat reached {reached:.4g} V at bb, not {beat_v:.4g} V", figures)

    wrong = 0
    for name, phase, shift, edge in cases(step_v):
        if edge and shift != 0:
            decided = int(results[name][0]["cmp"] > 0.5)
            figures[f"onset_cmp_{name.removeprefix('decide_')}"] = decided
            wrong += decided != (shift > 0)
    figures["onset_errors"] = wrong

    plus, minus = (results[name][0]["preamp_out"] for name in ("gain_plus", "gain_minus"))
    gain = (plus - minus) / (2 * GAIN_SHIFT_V)
    level = (plus + minus) / 2
    figures["onset_preamp_gain"] = gain
    if not gain > 0:
        raise OnsetError(f"the preamp's gain without the beat is {gain:.4g}", figures)
    for name, phase, shift, edge in cases(step_v):
        if edge and shift == 0:
            found = results[name][0]
            if abs(found["preamp_out"]) > LINEAR_V:
                raise OnsetError(f"{name}: the preamp output {found['preamp_out']:.3g} V lies past its linear "
                                 f"{LINEAR_V} V, so the error has no figure", figures)
            figures[f"onset_{name}_v"] = (found["preamp_out"] - level) / gain
    errors = []
    for phase in PHASES:
        errors.append(figures[f"onset_start_{phase}_v"] + figures[f"onset_stop_{phase}_v"])
        figures[f"onset_error_{phase}_v"] = errors[-1]
    figures["onset_low_v"] = min(errors)
    figures["onset_high_v"] = max(errors)
    figures["onset_error_codes"] = max(abs(error) for error in errors) / step_v
    return figures


def measure(folder, header, netlist, beat_v, step_v, parallel=PARALLEL):
    """Run every case at the corner's beat amplitude and code step, and judge them."""
    try:
        results = sensechain.run_jobs(folder, jobs(header, netlist, beat_v, step_v), parallel)
    except sensechain.SenseChainError as error:
        raise OnsetError(str(error)) from None
    return judge(results, beat_v, step_v)
