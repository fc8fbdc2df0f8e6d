import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import calibrate    # noqa: E402
import calibration  # noqa: E402


def main():
    corner = calibrate.setting("SIGNOFF_CORNER")
    folder = Path(calibrate.setting("SIGNOFF_DIR"))
    figures, sense, sigma, results = calibration.corner_model(folder / "model", calibrate.setting("SIGNOFF_HEADER"),
                                                              calibrate.setting("SIGNOFF_NETLIST"), corner,
                                                              calibrate.PEAK_DRAWS, swing=True)
    calibration.write_table(folder / "draws.csv", results)
    calibrate.print_model(figures, sense, sigma, results)


if __name__ == "__main__":
    main()
