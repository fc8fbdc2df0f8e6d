import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import draws  # noqa: E402


@pytest.fixture(scope="module")
def devices():
    return draws.mixer_devices(draws.read_netlist(ROOT / "cells/mixer.sp"))


# DEVICES BY THEIR NETS
def test_mixer_devices_found_by_role(devices):
    roles = [d.role for d in devices]
    assert roles.count("switch") == 4
    assert roles.count("transconductor") == 2
    assert roles.count("load") == 4
    assert roles.count("unit") == 10
    assert "step" not in roles
    switches = {d.name: d.instances for d in devices if d.role == "switch"}
    assert switches == {"switch_0p": (("xm3", 1.0),), "switch_0n": (("xm4", 1.0),),
                        "switch_1p": (("xm5", 1.0),), "switch_1n": (("xm6", 1.0),)}
    units = [d.instances for d in devices if d.role == "unit" and d.side == "p"]
    assert units == [((f"xhp{k}", 2.0 ** k),) for k in range(5)]


def test_top_level_mixers():
    assert draws.instances_of(draws.read_netlist(ROOT / "cells/sapiq.sp"), "sapiq", "mixer") == ["xmixer_i", "xmixer_q"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        draws.read_netlist(tmp_path / "absent.spice")


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(ValueError):
        draws.read_netlist(path)


def test_unrecognised_mixer_fails(tmp_path):
    path = tmp_path / "mixer.spice"
    path.write_text(".subckt mixer rf_p rf_n lo_p lo_n out_p out_n vdd vss\nxr1 vdd out_p vss rppd w=1u l=1u\n.ends\n")
    with pytest.raises(ValueError):
        draws.mixer_devices(draws.read_netlist(path))


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        draws.number("12x3u")


def _split(path, tmp_path):
    """The schematic mixer as an extraction gives it: fingers and units apart, some drains and
    sources swapped, renumbered, and a shorted dummy unit."""
    lines, count = [], 0
    for line in open(path):
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            lines.append(line.rstrip())
            continue
        params = dict(w.split("=") for w in words if "=" in w)
        nets = [w for w in words[1:] if "=" not in w]
        model = nets.pop()
        pieces = int(float(params.pop("m", "1")))
        fingers = int(params.pop("ng", "1")) if model == "sg13_lv_nmos" else 1
        for piece in range(pieces * fingers):
            width = params.get("w")
            if fingers > 1:
                width = f"{float(width[:-1]) / fingers}u"
            order = nets if piece % 2 == 0 or model != "sg13_lv_nmos" else [nets[2], nets[1], nets[0], nets[3]]
            sizes = " ".join(f"{k}={width if k == 'w' else v}" for k, v in params.items())
            lines.append(f"X{count} {' '.join(order)} {model} {sizes}")
            count += 1
        if model == "rhigh" and words[0] == "xhp0":
            lines.append(f"X{count} tapp tapp vss rhigh w=0.5u l=14.5u b=0")
            count += 1
    split = tmp_path / "mixer_extracted.spice"
    split.write_text("\n".join(lines) + "\n")
    return split


def test_extracted_pieces_give_the_same_draw(devices, tmp_path):
    split = draws.mixer_devices(draws.read_netlist(_split(ROOT / "cells/mixer.sp", tmp_path)))
    assert [(d.role, d.side, d.name, d.kind) for d in split] == [(d.role, d.side, d.name, d.kind) for d in devices]
    for whole, pieces in zip(devices, split):
        assert pieces.area_um2 == pytest.approx(whole.area_um2, rel=1e-9)
    switch = next(d for d in split if d.name == "switch_0p")
    assert len(switch.instances) == 8
    assert len(next(d for d in split if d.name == "unit_n4").instances) == 16
    assert draws.draw(5, ["xmixer_i"], split).deviations == draws.draw(5, ["xmixer_i"], devices).deviations
    lines = draws.alter_lines(draws.draw(5, ["xmixer_i"], split), split, "xdut")
    assert sum("nr1[m]" in line for line in lines) == 2 * 31 + 4 * 4
    assert not any("tapp tapp" in line for line in lines)


# SIGMAS FROM SIZE
def test_switch_sigma_from_area(devices):
    switch = next(d for d in devices if d.name == "switch_0p")
    delvto, factuo = draws.sigmas(switch)
    assert delvto == pytest.approx(3.9e-3 / math.sqrt(32 * 0.13), rel=1e-9)
    assert factuo == pytest.approx(0.005 / math.sqrt(32 * 0.13), rel=1e-9)


def test_unit_sigma_counts_multiplier(devices):
    msb = next(d for d in devices if d.name == "unit_p4")
    assert draws.sigmas(msb)[0] == pytest.approx(0.05 / math.sqrt(0.5 * 14.5 * 16), rel=1e-9)


# SEEDED DRAWS
def test_draw_repeats_with_its_seed(devices):
    first = draws.draw(7, ["xmixer_i"], devices)
    again = draws.draw(7, ["xmixer_i"], devices)
    other = draws.draw(8, ["xmixer_i"], devices)
    assert first.deviations == again.deviations
    assert first.sense_offset_v == again.sense_offset_v
    assert first.deviations != other.deviations


def test_alter_lines(devices):
    sample = draws.Draw(1, {("xmixer_i", d.name): (0.01, 0.002) if d.kind == "nmos" else (0.02,) for d in devices}, 0.0)
    lines = draws.alter_lines(sample, devices, "xdut")
    assert "alter @n.xdut.xmixer_i.xm3.nsg13_lv_nmos[delvto] = 1.000000e-02" in lines
    assert "alter @n.xdut.xmixer_i.xm3.nsg13_lv_nmos[factuo] = 1.00200000" in lines
    # a resistor 2 % up is a multiplier 2 % down
    assert f"alter @n.xdut.xmixer_i.xhp4.nr1[m] = {16 / 1.02:.8f}" in lines
