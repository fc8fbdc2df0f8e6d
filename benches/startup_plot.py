# Generates doc/notes/startup.png from the run folder of the startup bench (make startup).
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spectrum  # noqa: E402

WINDOW_NS = 25.0
STEP_NS = 0.01
STARTS_NS = np.arange(0, 201, 12.5)
RUNS = {"average.dat": "started at the switching average", "plain.dat": "started plainly"}


def window_means(time, values):
    """Mean of each 25 ns window, less the mean of the last one."""
    edges = np.arange(0, time[-1] - WINDOW_NS * 1e-9 + 1e-12, WINDOW_NS * 1e-9)
    means = np.array([values[(time >= a) & (time < a + WINDOW_NS * 1e-9)].mean() for a in edges])
    return edges * 1e9, means - means[-1]


def floors(table):
    """Floor next to DC and worse-channel IIP2 of the 200 ns record that starts at each time."""
    time = table.column("time")
    channels = [table.differential("bb_ip", "bb_in"), table.differential("bb_qp", "bb_qn")]
    rows = []
    for start in STARTS_NS:
        first = int(round(start / STEP_NS))
        last = first + int(round(spectrum.RECORD_NS / STEP_NS))
        if last >= len(time):
            break
        records = spectrum.coherent_record(time[first:last + 1], [c[first:last + 1] for c in channels],
                                           detrend=True, source=f"record from {start:g} ns")
        results = [spectrum.two_tone(spectrum.coherent_spectrum(r), -40) for r in records]
        rows.append((start, max(r.floor_db for r in results),
                     spectrum.worse_intercept(*(r.iip2 for r in results)).dbm))
    return np.array(rows)


def main(folder, image):
    figure, (settling, floor) = plt.subplots(1, 2, figsize=(9, 3.6))
    for name, label in RUNS.items():
        table = spectrum.read_wrdata(Path(folder) / name)
        time = table.column("time")
        for node, marker in (("v(xdut.xmixer_i.g1)", "o-"), ("v(xdut.vsw)", "s--")):
            starts, means = window_means(time, table.column(node))
            settling.semilogy(starts[:-1] + WINDOW_NS / 2, np.abs(means[:-1]) * 1e6, marker,
                              label=f"{node[7:-1]}, {label}")
        rows = floors(table)
        floor.plot(rows[:, 0], rows[:, 1], "o-", label=label)
        for start, floor_db, iip2 in rows:
            print(f"{name[:-4]}_floor_{start:g}ns_db = {floor_db:.1f}")
            print(f"{name[:-4]}_ceiling_{start:g}ns_dbm = {iip2:.1f}")
    settling.set(xlabel="window centre (ns)", ylabel="mean less its last (uV)",
                 title="Gate and bias settling, 25 ns means")
    floor.set(xlabel="record start (ns)", ylabel="floor next to DC (dB)",
              title="Two-tone floor, 200 ns record")
    for axes in (settling, floor):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(image, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
