"""Mismatch draws for the devices that set IIP2, and the ngspice alter lines that apply them."""

import math
import re
from dataclasses import dataclass, field

import numpy as np

# KIT MISMATCH COEFFICIENTS
# sigma = coefficient / sqrt(W L m), W and L in um; resistors and MIM as relative sigma
NMOS_DELVTO_V = 3.9e-3
NMOS_FACTUO = 0.005
RPPD_RELATIVE = 0.015
RHIGH_RELATIVE = 0.05
CMIM_RELATIVE = 0.01

# FIRST-ORDER IMBALANCE ESTIMATE
# The bench LO crosses its 0.6 V swing at the switch gates in about 40 ps, and a switch at
# its crossing has about 0.12 V of overdrive; both set how a threshold offset moves the duty.
LO_PERIOD_S = 1 / 2.44e9
LO_SLOPE_V_PER_S = 0.6 / 40e-12
SWITCH_OVERDRIVE_V = 0.12

# SENSE CHAIN
# Residual input-referred offset after auto-zero, 4 uV at three sigma.
SENSE_OFFSET_V = 4e-6 / 3

UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number such as 32u or 1.5meg."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * UNIT.get(match[2] or "", 1.0)


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def read_netlist(path):
    """The subcircuits of a flat SPICE file, with their X instances."""
    lines = []
    for raw in open(path):
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())

    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Subcircuit(words[1].lower(), [w.lower() for w in words[2:] if "=" not in w])
            subcircuits[current.name] = current
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None and keyword.startswith("x"):
            positional = [w.lower() for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            current.instances.append(Instance(keyword, positional[:-1], positional[-1], params))
    if not subcircuits:
        raise ValueError(f"no subcircuit in {path}")
    return subcircuits


def instances_of(subcircuits, parent, model):
    """Names of the instances of one subcircuit inside another."""
    return [inst.name for inst in subcircuits[parent].instances if inst.model == model]


@dataclass
class Device:
    role: str          # switch, transconductor, load, unit or step
    side: str          # p or n for loads, units and steps; pair for switches
    name: str
    kind: str          # nmos, rppd, rhigh or cmim
    area_um2: float
    multiplier: float


def mixer_devices(subcircuits, name="mixer"):
    """The IIP2-setting devices of the mixer, found by the nets they sit on."""
    mixer = subcircuits[name]
    out_p, out_n, vdd = mixer.ports[4], mixer.ports[5], mixer.ports[-2]

    def area(inst):
        return number(inst.params["w"]) * number(inst.params["l"]) * 1e12

    def multiplier(inst):
        return number(inst.params.get("m", "1"))

    devices = []
    switches = [i for i in mixer.instances if i.model == "sg13_lv_nmos" and i.nets[0] in (out_p, out_n)]
    common_sources = {i.nets[2] for i in switches}
    for inst in switches:
        pair = sorted(common_sources).index(inst.nets[2])
        devices.append(Device("switch", f"{pair}{'p' if inst.nets[0] == out_p else 'n'}", inst.name, "nmos", area(inst), 1))
    for inst in mixer.instances:
        if inst.model == "sg13_lv_nmos" and inst.nets[0] in common_sources:
            devices.append(Device("transconductor", str(sorted(common_sources).index(inst.nets[0])), inst.name, "nmos", area(inst), 1))

    # loads: the rppd chain from vdd through a tap to each output
    taps = {}
    for inst in mixer.instances:
        if inst.model == "rppd" and vdd in inst.nets[:2]:
            taps[[n for n in inst.nets[:2] if n != vdd][0]] = inst
    for inst in mixer.instances:
        if inst.model == "rppd" and set(inst.nets[:2]) & {out_p, out_n} and set(inst.nets[:2]) & set(taps):
            side = "p" if out_p in inst.nets[:2] else "n"
            tap = [n for n in inst.nets[:2] if n in taps][0]
            devices.append(Device("load", side, taps[tap].name, "rppd", area(taps[tap]), multiplier(taps[tap])))
            devices.append(Device("load", side, inst.name, "rppd", area(inst), multiplier(inst)))
            for unit in mixer.instances:
                if unit.model == "rhigh" and tap in unit.nets[:2]:
                    devices.append(Device("unit", side, unit.name, "rhigh", area(unit), multiplier(unit)))
                    node = [n for n in unit.nets[:2] if n != tap][0]
                    for step in mixer.instances:
                        if step.model == "cap_cmim" and node in step.nets and (out_p in step.nets or out_n in step.nets):
                            devices.append(Device("step", side, step.name, "cmim", area(step), 1))

    counts = {role: sum(d.role == role for d in devices) for role in ("switch", "transconductor", "load", "unit", "step")}
    if counts["switch"] != 4 or counts["transconductor"] != 2 or counts["load"] != 4 or counts["unit"] != counts["step"] or not counts["unit"]:
        raise ValueError(f"mixer devices not recognised by their nets: {counts}")
    return devices


def sigmas(device):
    """(delvto sigma in V, factuo sigma) for an NMOS, (relative sigma,) for a resistor or MIM."""
    root = math.sqrt(device.area_um2 * device.multiplier)
    if device.kind == "nmos":
        return NMOS_DELVTO_V / root, NMOS_FACTUO / root
    return ({"rppd": RPPD_RELATIVE, "rhigh": RHIGH_RELATIVE, "cmim": CMIM_RELATIVE}[device.kind] / root,)


@dataclass
class Draw:
    seed: int
    deviations: dict    # (mixer, device name) -> tuple of deviations
    sense_offset_v: float


def draw(seed, mixers, devices):
    """Draw `seed`: one generator seeded with the draw number, devices taken in a fixed order."""
    generator = np.random.default_rng(seed)
    deviations = {}
    for mixer in mixers:
        for device in devices:
            deviations[(mixer, device.name)] = tuple(generator.normal(0.0, s) for s in sigmas(device))
    return Draw(seed, deviations, generator.normal(0.0, SENSE_OFFSET_V))


def alter_lines(sample, devices, prefix):
    """ngspice alter commands that put a draw on the instances under `prefix` (for example xdut)."""
    lines = []
    for (mixer, name), deviation in sorted(sample.deviations.items()):
        device = next(d for d in devices if d.name == name)
        path = f"{prefix}.{mixer}.{name}"
        if device.kind == "nmos":
            lines.append(f"alter @n.{path}.nsg13_lv_nmos[delvto] = {deviation[0]:.6e}")
            lines.append(f"alter @n.{path}.nsg13_lv_nmos[factuo] = {1 + deviation[1]:.8f}")
        elif device.kind in ("rppd", "rhigh"):
            # the multiplier scales the whole resistance, contacts included
            lines.append(f"alter @n.{path}.nr1[m] = {device.multiplier / (1 + deviation[0]):.8f}")
        else:
            lines.append(f"alter @c.{path}.c1[scale] = {1 + deviation[0]:.8f}")
    return lines


def imbalance(sample, devices, mixer):
    """First-order equivalent load imbalance at code zero: (Rp - Rn)/R plus twice the duty error.

    A positive value lowers bb_p against bb_n when the blocker comes on, so the search will
    trim the p load.
    """
    def deviation(role, side):
        return [sample.deviations[(mixer, d.name)] for d in devices if d.role == role and d.side == side]

    # both segments are taken as equal shares of the load
    resistance = {side: np.mean([d[0] for d in deviation("load", side)]) for side in "pn"}
    load_term = resistance["p"] - resistance["n"]

    def threshold(pair, side):
        delvto, factuo = deviation("switch", f"{pair}{side}")[0]
        return delvto - SWITCH_OVERDRIVE_V / 2 * factuo

    # pair 0 sends its current to p through its p switch, pair 1 likewise
    duty = ((threshold(0, "n") - threshold(0, "p")) + (threshold(1, "n") - threshold(1, "p"))) / (LO_SLOPE_V_PER_S * LO_PERIOD_S)
    return load_term + 2 * duty


def largest_imbalance(seeds, mixers, devices):
    """The draw whose worse mixer has the largest first-order imbalance."""
    return max((draw(seed, mixers, devices) for seed in seeds),
               key=lambda sample: max(abs(imbalance(sample, devices, m)) for m in mixers))
