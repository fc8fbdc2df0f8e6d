import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import draws       # noqa: E402
import trimsearch  # noqa: E402

DRAW = 100
# the worst draw's final codes in the CI run of commit 6e33823, (sign, magnitude) of I and Q
FINAL_CODES = {
    "tt": ((0, 10), (1, 7)),
    "ss_hot": ((0, 10), (1, 5)),
}
STOP = trimsearch.WINDOW_STOP_NS

# VARIANTS
# name -> (tran line, options); "next" is the bench's setting one magnitude step further on both
# mixers, which gives the code step. The fixed-grid variants loosen trtol so far that the
# truncation error never shortens a step, so every run steps at the maximum step and at the LO
# edges' breakpoints only, and the three runs of a measurement share one grid.
ADAPTIVE = f"tran 10p {STOP}n 0"
FIXED = "method=gear reltol=1e-4 trtol=1e9"
VARIANTS = {
    "bench": (trimsearch.DECISION_TRAN, trimsearch.OPTIONS),
    "next": (trimsearch.DECISION_TRAN, trimsearch.OPTIONS),
    "check": (trimsearch.CHECK_TRAN, trimsearch.CHECK_OPTIONS),
    "check_gear_1e-6": (trimsearch.DECISION_TRAN, "method=gear reltol=1e-6"),
    "reltol_1e-4": (ADAPTIVE, "method=gear reltol=1e-4"),
    "reltol_1e-5": (ADAPTIVE, "method=gear reltol=1e-5"),
    "reltol_1e-6": (ADAPTIVE, "method=gear reltol=1e-6"),
    "step_5p": (f"tran 10p {STOP}n 0 5p", "method=gear reltol=1e-4"),
    "step_20p": (f"tran 10p {STOP}n 0 20p", "method=gear reltol=1e-4"),
    "reltol_1e-5_step_5p": (f"tran 10p {STOP}n 0 5p", "method=gear reltol=1e-5"),
    "reltol_1e-5_step_20p": (f"tran 10p {STOP}n 0 20p", "method=gear reltol=1e-5"),
    "grid_5p": (f"tran 10p {STOP}n 0 5p", FIXED),
    "grid_4p": (f"tran 10p {STOP}n 0 4p", FIXED),
    "grid_3p": (f"tran 10p {STOP}n 0 3p", FIXED),
    "grid_5p_reltol_1e-5": (f"tran 10p {STOP}n 0 5p", "method=gear reltol=1e-5 trtol=1e9"),
    "grid_4p5": (f"tran 10p {STOP}n 0 4.5p", FIXED),
    "grid_5p_trap": (f"tran 10p {STOP}n 0 5p", "method=trap reltol=1e-4 trtol=1e9"),
    "grid_4p_trap": (f"tran 10p {STOP}n 0 4p", "method=trap reltol=1e-4 trtol=1e9"),
    "grid_2p5_trap": (f"tran 10p {STOP}n 0 2.5p", "method=trap reltol=1e-4 trtol=1e9"),
}

# REFERENCE
# reltol 1e-6 with the 10 ps maximum step, draw 100 at FINAL_CODES, and the code step there:
# study decision-resolution, bench decision_remedy (tt, working tree after commit 72148b8) and
# decision_remedy (ss_hot, working tree after commit c091b36). The decks are unchanged since.
REFERENCE_UV = {
    "tt": {"i": -15.17, "q": -10.07},
    "ss_hot": {"i": -5.25, "q": 13.07},
}
CODE_STEP_UV = {
    "tt": {"i": 24.7, "q": 19.6},
    "ss_hot": {"i": 8.8, "q": 8.8},
}


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"decision_resolution: {name} is not set")
    return value


def points(folder):
    """Time points of each run in a variant's folder, from ngspice's own count."""
    counts = {}
    for log in sorted(folder.glob("*.log")):
        found = re.findall(r"^No\. of Data Rows\s*:\s*(\d+)", log.read_text(), re.M)
        if not found:
            raise SystemExit(f"decision_resolution: no time points in {log}")
        counts[log.stem[3:]] = int(found[-1])
    return counts


def further(code):
    sign, magnitude = code
    return sign, magnitude + 1


def main():
    names = sys.argv[1:] or ["bench", "next", "reltol_1e-5", "step_5p"]
    unknown = [name for name in names if name not in VARIANTS]
    if unknown:
        raise SystemExit(f"decision_resolution: unknown variants {unknown}")
    corner = setting("SIGNOFF_CORNER")
    if corner not in FINAL_CODES:
        raise SystemExit(f"decision_resolution: no final codes for corner {corner}")
    folder = Path(setting("SIGNOFF_DIR"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")

    devices = draws.mixer_devices(draws.read_netlist(netlist))
    mixers = draws.instances_of(draws.read_netlist(ROOT / "cells/sapiq.sp"), "sapiq", "mixer")
    sample = draws.draw(DRAW, mixers, devices)
    print(f"sense_offset_uv = {sample.sense_offset_v * 1e6:.3f}")
    final = FINAL_CODES[corner]
    for channel, code in zip("iq", final):
        print(f"code_{channel} = {trimsearch.signed(code)}")

    # MEASUREMENTS
    shifts = {}
    for name in names:
        tran, options = VARIANTS[name]
        code = tuple(map(further, final)) if name == "next" else final
        runner = trimsearch.Runner(sample, devices, folder / name, header, netlist)
        shifts[name] = runner.shifts(code, tran=tran, options=options)
        for channel in "iq":
            print(f"shift_{channel}_{name}_uv = {shifts[name][channel] * 1e6:.3f}")
        for deck, seconds in runner.cpu.items():
            print(f"cpu_{name}_{Path(deck).stem[3:]}_s = {seconds:.1f}")
        print(f"cpu_{name}_s = {sum(runner.cpu.values()):.1f}")
        counts = points(folder / name)
        for deck, count in counts.items():
            print(f"points_{name}_{deck} = {count}")
        print(f"same_grid_{name} = {int(len(set(counts.values())) == 1)}")
        if name != "next":
            for channel in "iq":
                off = shifts[name][channel] * 1e6 - REFERENCE_UV[corner][channel]
                print(f"off_{channel}_{name}_uv = {off:.3f}")
                print(f"off_{channel}_{name}_codes = {off / CODE_STEP_UV[corner][channel]:.3f}")

    # SPREAD
    steps = {}
    if "bench" in shifts and "next" in shifts:
        for channel in "iq":
            steps[channel] = abs(shifts["next"][channel] - shifts["bench"][channel])
            print(f"code_step_{channel}_uv = {steps[channel] * 1e6:.3f}")
    compared = [name for name in names if name != "next"]
    if len(compared) < 2:
        return
    first = compared[0]
    for channel in "iq":
        values = [shifts[name][channel] for name in compared]
        for name in compared[1:]:
            print(f"change_{channel}_{name}_uv = {(shifts[name][channel] - shifts[first][channel]) * 1e6:.3f}")
        spread = max(values) - min(values)
        print(f"spread_{channel}_uv = {spread * 1e6:.3f}")
        if channel in steps:
            print(f"spread_{channel}_codes = {spread / steps[channel]:.3f}")


if __name__ == "__main__":
    main()
