import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import calibration  # noqa: E402

CALIBRATED_DRAWS = range(1, 101)
PEAK_DRAWS = range(1, 201)
CYCLE_LIMIT = 40000


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model: {name} is not set")
    return value


def main():
    corner = setting("SIGNOFF_CORNER")
    figures, sense, sigma, results = calibration.corner_model(
        Path(setting("SIGNOFF_DIR")), setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), corner, PEAK_DRAWS,
        swing=True)

    for name, value in figures.items():
        print(f"coefficient_{name} = {value:.6g}")
    for name, value in sense.items():
        print(f"sense_{name} = {value:.6g}")
    print("The sense noise is an estimate from .noise, because ngspice has no periodic noise analysis.")
    print(f"sense_sample_sigma_uv = {sigma * 1e6:.3f}")

    calibrated = [results[seed] for seed in CALIBRATED_DRAWS]
    least = min(calibrated, key=lambda result: result.calibrated_dbm)
    slowest = max(calibrated, key=lambda result: result.cycles)
    worst = min(calibrated, key=lambda result: result.uncalibrated_dbm)
    undone = [result.seed for result in calibrated if not result.done]
    near = [results[seed].near_peak for seed in PEAK_DRAWS]

    print(f"gain_db = {calibrated[0].gain_db:.3f}")
    print(f"iip3_dbm = {calibrated[0].iip3_dbm:.3f}")
    print(f"iip2_uncal_min_dbm = {worst.uncalibrated_dbm:.3f}")
    print(f"iip2_uncal_min_draw = {worst.seed}")
    print(f"iip2_cal_min_dbm = {least.calibrated_dbm:.3f}")
    print(f"iip2_cal_min_draw = {least.seed}")
    print(f"cal_cycles_max = {slowest.cycles:.0f}")
    print(f"cal_cycles_max_draw = {slowest.seed}")
    print(f"draws_over_{CYCLE_LIMIT}_cycles = {sum(result.cycles > CYCLE_LIMIT for result in calibrated)}")
    print(f"draws_not_done = {len(undone)}")
    print(f"near_peak_pct = {100 * sum(near) / len(near):.1f}")
    calibration.write_table(Path(setting("SIGNOFF_DIR")) / "draws.csv", results)
    if undone:
        raise SystemExit(f"model: draws {undone} did not finish within {calibration.STOP_CYCLES} cycles")


if __name__ == "__main__":
    main()
