import math
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import calibration   # noqa: E402
import coefficients  # noqa: E402
import draws         # noqa: E402
import spectrum      # noqa: E402

CASE = ROOT / "tests/cases/logic.toml"
DRAW = 1


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model_iip3: {name} is not set")
    return value


def print_two_tone(tones, label):
    for channel in "iq":
        print(f"{label}_iip3_{channel}_dbm = {tones['iip3'][channel].dbm:.3f}")
        print(f"{label}_gain_{channel}_vv = {tones['gain_vv'][channel]:.5f}")
    print(f"{label}_iip3_dbm = {tones['worse'].dbm:.3f}")
    print(f"{label}_iip3_bound = {int(tones['worse'].bound)}")
    print(f"{label}_im3_above_floor_db = {tones['worse'].margin_db:.2f}")
    print(f"{label}_input_v = {tones['input_v']:.6g}")


def step_check(folder, header, netlist, max_step_ps):
    runner = coefficients.Runner(folder / f"step_{max_step_ps}ps", header, netlist)
    deck = coefficients.two_tone_deck(runner, max_step_ps)
    runner.run([deck])
    print_two_tone(coefficients.two_tone_figures(runner.folder / "two_tone.dat"), f"step_{max_step_ps}ps")
    print(f"step_{max_step_ps}ps_cpu_s = {runner.cpu[deck.name]:.1f}")


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    if len(sys.argv) > 1:
        step_check(folder, header, netlist, int(sys.argv[1]))
        return

    figures = coefficients.measure(folder / "coefficients", header, netlist)
    for name, value in figures.items():
        print(f"coefficient_{name} = {value:.6g}")

    # the front-end's own figures from the same record
    tones = coefficients.two_tone_figures(folder / "coefficients/two_tone.dat")
    print_two_tone(tones, "front_end")
    print(f"front_end_input_over_a_rx = {tones['input_v'] / (figures['a_rx_v'] * 10 ** (coefficients.TONE_DBM / 20)):.5f}")
    for channel in "iq":
        amplitude = tones["gain_vv"][channel] * tones["input_v"]
        gain = spectrum.conversion_gain_db(amplitude, coefficients.TONE_DBM, coefficients.SOURCE_OHM)
        print(f"front_end_gain_{channel}_db = {gain:.3f}")

    # one draw on the model, with the logic bench's sense figures
    case = tomllib.loads(CASE.read_text())
    devices = draws.mixer_devices(draws.read_netlist(netlist))
    mixers = draws.instances_of(draws.read_netlist(ROOT / "cells/sapiq.sp"), "sapiq", "mixer")
    sample = draws.draw(DRAW, mixers, devices)
    result = calibration.run(folder / "calibration", setting("SIGNOFF_CORNER"), figures, case["sense"], [sample],
                             case["noise_sigma_v"])[DRAW]
    print(f"model_gain_db = {result.gain_db:.3f}")
    print(f"model_iip3_dbm = {result.iip3_dbm:.3f}")
    if not (math.isfinite(result.gain_db) and math.isfinite(result.iip3_dbm)):
        raise SystemExit("model_iip3: the model gave no gain or IIP3")


if __name__ == "__main__":
    main()
