# Capacitance asymmetry of the drawn mixer under the double-balanced cell's own symmetries.
#
# rf swaps the transconductors and the LO, out swaps the outputs, loads, trim and the LO, and both
# does the two together. A differential output offset from common-mode IM2 comes from asymmetry
# under out and both. Usage: build/venv/bin/python layout/symmetry.py build/pex/mixer.spice
import collections
import sys

RF_NETS = {"rf_p", "rf_n", "g1", "g2"}
LO_NETS = {"lo_p", "lo_n", "lgp", "lgn"}
CORE_NETS = {"g1", "g2", "lgp", "lgn", "cs1", "cs2", "out_p", "out_n"}

PAIRS = {
    "rf": [("cs1", "cs2"), ("g1", "g2"), ("rf_p", "rf_n"), ("lgp", "lgn"), ("lo_p", "lo_n")],
    "out": [("out_p", "out_n"), ("tapp", "tapn"), ("lgp", "lgn"), ("lo_p", "lo_n")],
    "both": [("out_p", "out_n"), ("tapp", "tapn"), ("cs1", "cs2"), ("g1", "g2"), ("rf_p", "rf_n")],
}
SWAPS_TRIM = {"rf": False, "out": True, "both": True}


def read(path):
    coupling = collections.defaultdict(float)
    for line in open(path):
        words = line.split()
        if words and words[0].startswith("C"):
            coupling[frozenset(words[1:3])] += float(words[3])
    return coupling


def mirror(symmetry):
    swap = {}
    for a, b in PAIRS[symmetry]:
        swap[a], swap[b] = b, a

    def net(name):
        if name in swap:
            return swap[name]
        if SWAPS_TRIM[symmetry] and name[:2] in ("sp", "gp", "dp"):
            return name[0] + "n" + name[2:]
        if SWAPS_TRIM[symmetry] and name[:2] in ("sn", "gn", "dn"):
            return name[0] + "p" + name[2:]
        return name
    return net


def differences(coupling, symmetry):
    """(difference, pair, its mirror) for every coupling whose mirror is another pair."""
    net = mirror(symmetry)
    seen, rows = set(), []
    for pair, value in coupling.items():
        image = frozenset(net(name) for name in pair)
        if image == pair or image in seen:
            continue
        seen.add(pair)
        rows.append((abs(value - coupling.get(image, 0.0)), pair, image))
    return sorted(rows, key=lambda row: -row[0])


def rf_to_lo(coupling):
    return sorted(((value, pair) for pair, value in coupling.items()
                   if pair & RF_NETS and pair & LO_NETS), key=lambda row: -row[0])


def main(path, count=8):
    coupling = read(path)
    for symmetry in PAIRS:
        rows = differences(coupling, symmetry)
        print(f"{symmetry}: sum of differences {sum(row[0] for row in rows) * 1e15:.2f} fF")
        for difference, pair, image in rows[:count]:
            a, b = sorted(pair)
            c, d = sorted(image)
            print(f"  {difference * 1e15:.3f} fF  {a}-{b} {coupling[pair] * 1e15:.3f}"
                  f" against {c}-{d} {coupling.get(image, 0.0) * 1e15:.3f}")
    largest = rf_to_lo(coupling)
    if largest:
        value, pair = largest[0]
        print(f"largest RF-to-LO capacitance {value * 1e15:.3f} fF ({'-'.join(sorted(pair))})")


if __name__ == "__main__":
    main(sys.argv[1])
