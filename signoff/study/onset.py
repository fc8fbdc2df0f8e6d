import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import calibrate     # noqa: E402
import calibration   # noqa: E402
import coefficients  # noqa: E402
import onset         # noqa: E402
import sensechain    # noqa: E402


def main():
    folder = Path(calibrate.setting("SIGNOFF_DIR"))
    header, netlist = calibrate.setting("SIGNOFF_HEADER"), calibrate.setting("SIGNOFF_NETLIST")
    figures = coefficients.measure(folder / "coefficients", header, netlist)
    sense = sensechain.run_decks(folder / "sense", header, netlist, names=["calswing"])
    beat = max(sense["swing_diff_i_peak_v"], sense["swing_diff_q_peak_v"])
    try:
        found = onset.measure(folder / "onset", header, netlist, beat, calibration.code_step_v(figures))
    except onset.OnsetError as error:
        found = error.figures
        print(f"# {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
