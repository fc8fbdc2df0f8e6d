"""Mismatch draws for the devices that set IIP2, and the ngspice alter lines that apply them."""

import math
import re
from dataclasses import dataclass, field

import numpy as np

# KIT MISMATCH COEFFICIENTS
# sigma = coefficient / sqrt(W L m), W and L in um; resistors as relative sigma
NMOS_DELVTO_V = 3.9e-3
NMOS_FACTUO = 0.005
RPPD_RELATIVE = 0.015
RHIGH_RELATIVE = 0.05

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
    role: str          # switch, transconductor, load or unit
    side: str          # p or n for loads and units; pair for switches
    name: str          # role, side and position, the same in the schematic and the extracted netlist
    kind: str          # nmos, rppd or rhigh
    area_um2: float    # the whole device, every finger and unit together
    instances: tuple   # (instance name, multiplier) of each piece


def mixer_devices(subcircuits, name="mixer"):
    """The IIP2-setting devices of the mixer, found by the nets they sit on.

    A drawn device may be split into fingers or units, each its own instance in the extracted
    netlist. The pieces that share a device's nets are taken as one device, so the schematic and
    the extracted mixer get the same devices in the same order, and so the same draw.
    """
    mixer = subcircuits[name]
    out_p, out_n, vdd = mixer.ports[4], mixer.ports[5], mixer.ports[-2]

    def area(inst):
        return number(inst.params["w"]) * number(inst.params["l"]) * 1e12 * multiplier(inst)

    def multiplier(inst):
        return number(inst.params.get("m", "1"))

    def device(role, side, label, kind, pieces):
        return Device(role, side, label, kind, sum(area(i) for i in pieces),
                      tuple((i.name, multiplier(i)) for i in pieces))

    def channel(inst):
        return {inst.nets[0], inst.nets[2]}

    nmos = [i for i in mixer.instances if i.model == "sg13_lv_nmos"]
    switches = [i for i in nmos if channel(i) & {out_p, out_n}]
    common_sources = sorted({n for i in switches for n in channel(i)} - {out_p, out_n})
    devices = []
    for pair, source in enumerate(common_sources):
        for side, out in (("p", out_p), ("n", out_n)):
            pieces = [i for i in switches if channel(i) == {out, source}]
            devices.append(device("switch", f"{pair}{side}", f"switch_{pair}{side}", "nmos", pieces))
    for pair, source in enumerate(common_sources):
        pieces = [i for i in nmos if source in channel(i) and not channel(i) & {out_p, out_n}]
        devices.append(device("transconductor", str(pair), f"transconductor_{pair}", "nmos", pieces))

    # loads: the rppd chain from vdd through a tap to each output, with the rhigh units on the tap
    resistors = [i for i in mixer.instances if i.model == "rppd"]
    for side, out in (("p", out_p), ("n", out_n)):
        lower = [i for i in resistors if out in i.nets[:2] and vdd not in i.nets[:2]]
        taps = {n for i in lower for n in i.nets[:2]} - {out}
        upper = [i for i in resistors if vdd in i.nets[:2] and set(i.nets[:2]) & taps]
        if len(taps) != 1 or not upper:
            continue
        tap = taps.pop()
        devices.append(device("load", side, f"load_{side}_upper", "rppd", upper))
        devices.append(device("load", side, f"load_{side}_lower", "rppd", lower))
        units = {}
        for inst in mixer.instances:
            if inst.model == "rhigh" and tap in inst.nets[:2] and inst.nets[0] != inst.nets[1]:
                units.setdefault([n for n in inst.nets[:2] if n != tap][0], []).append(inst)
        # bit k holds 2^k units, so the bits are ordered by their unit count
        for bit, pieces in enumerate(sorted(units.values(), key=lambda group: sum(multiplier(i) for i in group))):
            devices.append(device("unit", side, f"unit_{side}{bit}", "rhigh", pieces))

    counts = {role: sum(d.role == role for d in devices) for role in ("switch", "transconductor", "load", "unit")}
    empty = [d for d in devices if not d.instances]
    if counts["switch"] != 4 or counts["transconductor"] != 2 or counts["load"] != 4 or not counts["unit"] or empty:
        raise ValueError(f"mixer devices not recognised by their nets: {counts}")
    return devices


def sigmas(device):
    """(delvto sigma in V, factuo sigma) for an NMOS, (relative sigma,) for a resistor."""
    root = math.sqrt(device.area_um2)
    if device.kind == "nmos":
        return NMOS_DELVTO_V / root, NMOS_FACTUO / root
    return ({"rppd": RPPD_RELATIVE, "rhigh": RHIGH_RELATIVE}[device.kind] / root,)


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
    """ngspice alter commands that put a draw on the instances under `prefix` (for example xdut).

    Every piece of a device takes the device's deviation.
    """
    lines = []
    for (mixer, name), deviation in sorted(sample.deviations.items()):
        device = next(d for d in devices if d.name == name)
        for instance, multiplier in device.instances:
            path = f"{prefix}.{mixer}.{instance}"
            if device.kind == "nmos":
                lines.append(f"alter @n.{path}.nsg13_lv_nmos[delvto] = {deviation[0]:.6e}")
                lines.append(f"alter @n.{path}.nsg13_lv_nmos[factuo] = {1 + deviation[1]:.8f}")
            else:
                # the multiplier scales the whole resistance, contacts included
                lines.append(f"alter @n.{path}.nr1[m] = {multiplier / (1 + deviation[0]):.8f}")
    return lines
