# Writes the mixer's own extracted netlist from Magic's, with the resistor-body nodes taken out.
#
# Magic gives every rppd and rhigh body a node of its own, joined to nothing but its coupling
# capacitors and a 1e15 ohm resistor to ground. Those 74 nearly floating nodes make ngspice take
# about four times as long. Each is removed exactly for a capacitive network, by the Schur
# complement of the capacitance matrix, so the coupling through a body stays as series
# capacitance. The body's own capacitance to the substrate is already in the kit's resistor model.
#
# Magic also gives every transistor unit and resistor unit an instance of its own. Units that are
# exactly alike (the same nets on the same diffusion areas and sizes) are joined into one with m,
# because the two-tone records run at a fixed 2 ps step, where each instance costs its evaluation.
import collections
import sys

import numpy as np

FLOOR_F = 1e-21


def read(path):
    floating, capacitors, others = [], [], []
    for line in open(path).read().splitlines():
        words = line.split()
        if words and words[0].startswith("Rfloat"):
            if float(words[3]) < 1e12:
                raise SystemExit(f"pex: {words[0]} is not a floating-node tie: {line}")
            floating.append(words[1])
        elif words and words[0].startswith("C"):
            capacitors.append((words[1], words[2], float(words[3])))
        else:
            others.append(line)
    return floating, capacitors, others


def eliminate(floating, capacitors):
    nodes = sorted({node for a, b, _ in capacitors for node in (a, b)})
    gone = set(floating)
    kept = [node for node in nodes if node not in gone]
    order = kept + [node for node in nodes if node in gone]
    index = {node: i for i, node in enumerate(order)}

    # NODAL CAPACITANCE MATRIX
    matrix = np.zeros((len(order), len(order)))
    for a, b, value in capacitors:
        i, j = index[a], index[b]
        matrix[i, i] += value
        matrix[j, j] += value
        matrix[i, j] -= value
        matrix[j, i] -= value

    # SCHUR COMPLEMENT
    k = len(kept)
    reduced = matrix[:k, :k] - matrix[:k, k:] @ np.linalg.solve(matrix[k:, k:], matrix[k:, :k])
    return [(kept[i], kept[j], -reduced[i, j])
            for i in range(k) for j in range(i + 1, k) if -reduced[i, j] > FLOOR_F]


def merge(lines):
    """Join exactly alike parallel units into one instance with m."""
    groups, order = collections.defaultdict(list), []
    for line in lines:
        words = line.split()
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        if not words or not words[0].upper().startswith("X") or "m" in params:
            key = ("line", len(order))
        elif nets[-1].startswith("sg13_") and len(nets) == 5:
            drain, gate, source, bulk, model = nets
            ends = frozenset([(drain, params.get("ad"), params.get("pd")),
                              (source, params.get("as"), params.get("ps"))])
            rest = tuple(sorted((k, v) for k, v in params.items() if k not in ("ad", "pd", "as", "ps")))
            key = (model, gate, bulk, ends, rest)
        elif nets[-1] in ("rhigh", "rppd") and len(nets) == 4:
            key = (nets[-1], frozenset(nets[:2]), nets[2], tuple(sorted(params.items())))
        else:
            key = ("line", len(order))
        if key not in groups:
            order.append(key)
        groups[key].append(line)
    merged = [groups[key][0] + (f" m={len(groups[key])}" if len(groups[key]) > 1 else "") for key in order]
    return merged, sum(len(group) - 1 for group in groups.values())


def main(source, target):
    floating, capacitors, others = read(source)
    if not floating:
        raise SystemExit(f"pex: no floating nodes in {source}; check Magic's netlist before reducing it")
    reduced = eliminate(floating, capacitors)
    others, joined = merge(others)

    lines = []
    for line in others:
        if line.strip().lower().startswith(".ends"):
            lines += [f"Cw{n} {a} {b} {value:.5g}" for n, (a, b, value) in enumerate(reduced)]
        lines.append(line)
    lines[0] = "* mixer, extracted by Magic, resistor-body nodes removed and alike units joined by layout/pex.py"
    open(target, "w").write("\n".join(lines) + "\n")

    before = sum(value for *_, value in capacitors) * 1e15
    after = sum(value for *_, value in reduced) * 1e15
    print(f"pex: {len(floating)} body nodes removed, {len(capacitors)} capacitors ({before:.1f} fF) "
          f"became {len(reduced)} ({after:.1f} fF), {joined} units joined to others")


if __name__ == "__main__":
    main(*sys.argv[1:3])
