# Writes doc/iip2-code.png from the CSV of the iip2_code run of `make iip2-code`
# (build/study/iip2-code/spec/iip2_code/tt/iip2-code.csv).
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "signoff/study"))

import iip2_code  # noqa: E402


def marks(points):
    codes, iip2_dbm, shifts = points
    fitted = [(code, value) for code, value in zip(codes, iip2_dbm) if code in iip2_code.CODES]
    found = iip2_code.nulls(codes, shifts)
    if not found:
        raise SystemExit("iip2_code_plot: a shift keeps its sign over its codes, so there is no null to mark")
    return found[0], iip2_code.peak(*zip(*fitted))


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: iip2_code_plot.py CSV PNG")
    transistors, model = iip2_code.read_table(sys.argv[1])
    if not transistors[0]:
        raise SystemExit(f"iip2_code_plot: {sys.argv[1]} holds no transistor points")
    null, (peak, top) = marks(transistors)
    model_null, (model_peak, model_top) = marks(model)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 6.0), dpi=90)

    # IIP2
    upper.plot(model[0], model[1], "-", color="tab:gray", marker=".", label="model")
    upper.plot(transistors[0], transistors[1], "o", color="tab:blue", label="transistors (extracted mixer)")
    upper.axvline(peak, color="tab:blue", linestyle="--", linewidth=0.8, label=f"peak {peak:.2f}, {top:.1f} dBm")
    upper.axvline(model_peak, color="tab:gray", linestyle="--", linewidth=0.8,
                  label=f"model peak {model_peak:.2f}, {model_top:.1f} dBm")
    upper.set_ylabel("IIP2 of I (dBm)")
    upper.legend(loc="upper right", fontsize="small")
    upper.grid(alpha=0.3)

    # CALIBRATION-MODE SHIFT
    lower.plot(model[0], model[2], "-", color="tab:gray", marker=".", label="model")
    lower.plot(transistors[0], transistors[2], "s", color="tab:red", label="transistors (extracted mixer)")
    lower.axhline(0, color="black", linewidth=0.6)
    lower.axvline(null, color="tab:red", linestyle="--", linewidth=0.8, label=f"null {null:.2f}")
    lower.axvline(model_null, color="tab:gray", linestyle="--", linewidth=0.8, label=f"model null {model_null:.2f}")
    lower.set_xlabel("I trim code (Q at -7)")
    lower.set_ylabel("calibration-mode shift of I (uV)")
    lower.legend(loc="lower right", fontsize="small")
    lower.grid(alpha=0.3)

    upper.set_title("Draw 100 at tt", fontsize="medium")
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
