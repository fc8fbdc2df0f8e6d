import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

COMMON_MODES_V = (0.6, 0.7, 0.876)
SWEEP = "dec 40 1k 1g"
GATE_NET = re.compile(r"^g(\d+)_([pn])$")
MOS_MODEL = re.compile(r"nmos|pmos", re.I)
TROUBLE = re.compile(r"^\s*(error|fatal)\b|timestep too small|no matching instance|interrupted"
                     r"|transient op|aborted|singular matrix|not available", re.I)
BENCH_NETS = {"in_p": "m_p", "in_n": "m_n", "out_p": "po_p", "out_n": "po_n", "az": "az", "vn": "vn",
              "vdd": "vdd_s", "vss": "0"}


class StabilityError(Exception):
    pass


# LOOP GAIN AND PHASE MARGIN

def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage ratio (-v_return/v_forward) and current ratio (i_return/i_forward)."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop_gain):
    """Least phase margin in degrees over the loop's unity-gain crossings, and its frequency in Hz.

    The loop gain is the return ratio, positive at low frequency for negative feedback.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or frequency.size < 2:
        raise StabilityError("frequency and loop gain must be equal-length vectors of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise StabilityError("loop gain or frequency is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise StabilityError("frequencies must be positive and rising")

    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise StabilityError("loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise StabilityError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above unity")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) >= 90:
        raise StabilityError(f"loop phase {phase[0]:.1f} deg at the lowest frequency: the feedback is positive")

    # crossings, interpolated on log frequency and log magnitude
    level = np.log(magnitude)
    log_frequency = np.log(frequency)
    margins = []
    for i in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        if level[i] == 0:
            share = 0.0
        else:
            share = level[i] / (level[i] - level[i + 1])
        unity = np.exp(log_frequency[i] + share * (log_frequency[i + 1] - log_frequency[i]))
        margins.append((180 + phase[i] + share * (phase[i + 1] - phase[i]), unity))
    if not margins:
        raise StabilityError(f"loop gain stays above unity up to {frequency[-1]:.3g} Hz")
    return min(margins)


def least_margin(stages):
    """The stage with the least phase margin, from {stage: (margin_deg, unity_hz)}."""
    if not stages:
        raise StabilityError("no stage was measured")
    for name, (margin, unity) in stages.items():
        if not (np.isfinite(margin) and np.isfinite(unity) and unity > 0):
            raise StabilityError(f"stage {name}: margin {margin} at {unity} Hz is no reading")
    name = min(stages, key=lambda stage: stages[stage][0])
    return name, *stages[name]


# RUN DATA

def read_wrdata(path, vectors):
    """Frequency and complex vectors of an ngspice wrdata file (single scale, complex pairs)."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise StabilityError(f"{path}: cannot read ({error.strerror})") from None
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != 1 + 2 * vectors for row in rows):
        raise StabilityError(f"{path}: expected rows of frequency and {vectors} complex values")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise StabilityError(f"{path}: a value is not a number") from None
    values = table[:, 1::2] + 1j * table[:, 2::2]
    return table[:, 0], [values[:, column] for column in range(vectors)]


def stage_loop_gain(voltage_file, current_file, injected=2.0):
    """Differential loop gain of one stage from its voltage and current injection runs.

    The voltage run holds v(g_p) v(g_n) v(brk_p) v(brk_n), and the current run the currents of
    the two series sources, with `injected` the differential current pushed into the brk side.
    """
    frequency, (gate_p, gate_n, return_p, return_n) = read_wrdata(voltage_file, 4)
    frequency_i, (source_p, source_n) = read_wrdata(current_file, 2)
    if frequency.shape != frequency_i.shape or not np.allclose(frequency, frequency_i, rtol=1e-9):
        raise StabilityError(f"{voltage_file} and {current_file} have different frequencies")
    voltage_ratio = -(return_p - return_n) / (gate_p - gate_n)
    # a series source's current runs from the gate side to the switch side
    forward = -(source_p - source_n)
    current_ratio = (injected - forward) / forward
    return frequency, middlebrook(voltage_ratio, current_ratio)


# NETLIST

def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = {"ports": [w for w in words[2:] if "=" not in w], "header": line, "body": []}
        elif keyword == ".ends":
            current = None
        elif current:
            found[current]["body"].append(line)
    return found


def mos_nodes(line):
    """Drain, gate, source and bulk of a MOS subcircuit instance, or None."""
    words = [word for word in line.split() if "=" not in word]
    if line[0].lower() != "x" or len(words) != 6 or not MOS_MODEL.search(words[-1]):
        return None
    return words[1:5]


def find_preamp(text):
    """The subcircuit whose gate nets g<k>_p and g<k>_n are closed by switches to the stage outputs."""
    candidates = []
    for name, cell in subcircuits(text).items():
        switches = {}
        for index, line in enumerate(cell["body"]):
            nodes = mos_nodes(line)
            if not nodes:
                continue
            for position in (0, 2):
                match = GATE_NET.match(nodes[position])
                if match:
                    switches.setdefault((int(match.group(1)), match.group(2)), []).append((index, position))
        stages = sorted({stage for stage, _ in switches})
        if stages and all((stage, side) in switches for stage in stages for side in "pn"):
            candidates.append((name, cell, stages, switches))
    if len(candidates) != 1:
        raise StabilityError(f"expected one preamp subcircuit in the netlist, found {len(candidates)}")
    return candidates[0]


def broken_copy(text, new_name):
    """The preamp with an injection pair in series between each stage's switches and its gate node.

    Returns the subcircuit text and, for each stage, the nets that its switches close it to.
    """
    name, cell, stages, switches = find_preamp(text)
    body = [line.split() for line in cell["body"]]
    outputs = {}
    for (stage, side), places in switches.items():
        for index, position in places:
            nodes = mos_nodes(cell["body"][index])
            outputs.setdefault(stage, set()).add(nodes[2 - position])
            words = body[index]
            words[1 + position] = f"brk{stage}_{side}"
    lines = [" ".join([".subckt", new_name] + cell["header"].split()[2:])]
    lines += [" ".join(words) for words in body]
    lines.append("* INJECTION")
    for stage in stages:
        for side, phase in (("p", 0), ("n", 180)):
            lines.append(f"vinj{stage}_{side} g{stage}_{side} brk{stage}_{side} dc 0 ac {{av{stage}}} {phase}")
            lines.append(f"iinj{stage}_{side} 0 brk{stage}_{side} dc 0 ac {{ai{stage}}} {phase}")
    lines.append(f".ends {new_name}")
    return name, cell["ports"], "\n".join(lines) + "\n", {stage: sorted(outputs[stage]) for stage in stages}


# DECK

def deck(header, netlist, broken, ports, stages, outputs):
    missing = [port for port in ports if port not in BENCH_NETS]
    if missing:
        raise StabilityError(f"preamp ports {missing} have no bench net")
    instance = " ".join(BENCH_NETS[port] for port in ports)
    params = " ".join(f"av{stage}=0 ai{stage}=0" for stage in stages)
    lines = [f"""stability: auto-zero loops of the preamp, broken inside the cell, az high
.include {header}
.include {netlist}
.include {broken}
.param vcm=0.7 {params}

* SUPPLIES AND BIAS REPLICA
vdd vdd 0 {{vdd}}
vsense vdd_s 0 {{vdd}}
iref vdd vn 10u
rref vdd vn 1meg
xmref vn vn 0 0 sg13_lv_nmos w=2u l=1u
xmoff vn 0 0 0 sg13_lv_nmos w=2u l=0.13u

* MIXER OUTPUTS AT REST
vi_p ti_p 0 {{vcm}}
vi_n ti_n 0 {{vcm}}
rsi_p ti_p bbi_p 370
rsi_n ti_n bbi_n 370
vq_p tq_p 0 {{vcm}}
vq_n tq_n 0 {{vcm}}
rsq_p tq_p bbq_p 370
rsq_n tq_n bbq_n 370

* LOGIC, AZ HIGH AND I SELECTED
vaz az_s 0 {{vdd}}
raz az_s az 100
rsel sel_q 0 100
rclk clk 0 100

* SENSE PATH
xlpf_i bbi_p bbi_n fi_p fi_n 0 senselpf
xlpf_q bbq_p bbq_n fq_p fq_n 0 senselpf
xmux fi_p fi_n fq_p fq_n m_p m_n sel_q vdd_s 0 iqmux
xpre {instance} preamp_broken
xlatch po_p po_n clk cmp vdd_s 0 latch

* WIRE AND LOAD ESTIMATES
cw_mp m_p 0 20f
cw_mn m_n 0 20f
cw_pp po_p 0 10f
cw_pn po_n 0 10f

.control
set wr_singlescale
set wr_vecnames"""]
    probes = " ".join(f"v({BENCH_NETS[net] if net in ports else 'xpre.' + net})"
                      for stage in stages for net in outputs[stage])
    for case, vcm in enumerate(COMMON_MODES_V):
        lines += [f"alterparam vcm={vcm}", "reset", "op", f"print v(vn) {probes}", "destroy all"]
        for stage in stages:
            base = f"cm{case}_stage{stage}"
            lines += [f"alterparam av{stage}=1", "reset", f"ac {SWEEP}",
                      f"wrdata {base}_v.dat v(xpre.g{stage}_p) v(xpre.g{stage}_n) "
                      f"v(xpre.brk{stage}_p) v(xpre.brk{stage}_n)",
                      "destroy all",
                      f"alterparam av{stage}=0", f"alterparam ai{stage}=1", "reset", f"ac {SWEEP}",
                      f"wrdata {base}_i.dat i(v.xpre.vinj{stage}_p) i(v.xpre.vinj{stage}_n)",
                      "destroy all", f"alterparam ai{stage}=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_points(log, count, vdd):
    """Check each case's operating point: the tails run and every stage output sits inside the supply."""
    values = re.findall(r"^(v\(\S+\))\s*=\s*(\S+)", log, re.M)
    if len(values) % count or not values:
        raise StabilityError("operating points missing from the log")
    per_case = len(values) // count
    for case in range(count):
        points = dict(values[case * per_case:(case + 1) * per_case])
        for net, text in points.items():
            value = float(text)
            if net == "v(vn)":
                if not 0.2 < value < vdd:
                    raise StabilityError(f"common mode {COMMON_MODES_V[case]} V: {net} = {value} leaves the tails off")
            elif not 0.1 < value < vdd - 0.05:
                raise StabilityError(f"common mode {COMMON_MODES_V[case]} V: {net} = {value} is outside the supply")


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise StabilityError(f"{name} is not set")
    return value


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))

    name, ports, broken, outputs = broken_copy(Path(netlist).read_text(), "preamp_broken")
    stages = sorted(outputs)
    (folder / "preamp_broken.sp").write_text(f"* {name} with each auto-zero loop broken at its gate\n{broken}")
    (folder / "stability.sp").write_text(deck(header, netlist, folder / "preamp_broken.sp", ports, stages, outputs))

    result = subprocess.run(["ngspice", "-b", "stability.sp"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "stability.log").write_text(result.stdout)
    trouble = [line for line in result.stdout.splitlines() if TROUBLE.search(line)]
    if result.returncode or trouble:
        raise StabilityError(f"ngspice failed: {(trouble or ['exit code %d' % result.returncode])[0].strip()}")
    operating_points(result.stdout, len(COMMON_MODES_V), vdd)

    # least margin of each stage over the common modes
    table = []
    worst = {}
    for case, vcm in enumerate(COMMON_MODES_V):
        for stage in stages:
            base = folder / f"cm{case}_stage{stage}"
            frequency, gain = stage_loop_gain(f"{base}_v.dat", f"{base}_i.dat")
            try:
                margin, unity = phase_margin(frequency, gain)
            except StabilityError as error:
                raise StabilityError(f"stage {stage} at {vcm} V common mode: {error}") from None
            low_db = 20 * np.log10(abs(gain[0]))
            table.append(f"{vcm:.3f} {stage} {low_db:.2f} {unity / 1e6:.4f} {margin:.2f}")
            if stage not in worst or margin < worst[stage][0]:
                worst[stage] = (margin, unity, low_db)
    (folder / "stability.txt").write_text("vcm stage low_gain_db unity_mhz margin_deg\n" + "\n".join(table) + "\n")

    _, least, _ = least_margin({stage: worst[stage][:2] for stage in stages})
    for stage in stages:
        margin, unity, low_db = worst[stage]
        print(f"stage{stage}_pm_deg = {margin:.3f}")
        print(f"stage{stage}_ugf_mhz = {unity / 1e6:.4f}")
        print(f"stage{stage}_loop_gain_db = {low_db:.3f}")
    print(f"pm_min_deg = {least:.3f}")


if __name__ == "__main__":
    try:
        main()
    except StabilityError as error:
        print(f"stability: error: {error}", file=sys.stderr)
        sys.exit(1)
