import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import pex  # noqa: E402
from symmetry import read as capacitors  # noqa: E402

NETLIST = """* mixer, extracted by Magic
.subckt mixer a b vss
X0 a b vss rhigh l=14.5u w=0.5u b=0
Cw0 a body 2e-15
Cw1 body b 2e-15
Cw2 body vss 4e-15
Cw3 a vss 1e-15
Rfloat0 body 0 1e15
.ends mixer
"""


# SERIES COUPLING THROUGH A BODY
def test_body_node_becomes_series_capacitance(tmp_path):
    source, target = tmp_path / "magic.spice", tmp_path / "pex.spice"
    source.write_text(NETLIST)
    pex.main(source, target)
    found = capacitors(target)
    assert not any("body" in pair for pair in found)
    assert "X0 a b vss rhigh" in target.read_text()
    assert found[frozenset(("a", "b"))] == pytest.approx(0.5e-15, rel=1e-4)
    assert found[frozenset(("a", "vss"))] == pytest.approx(2e-15, rel=1e-4)
    assert found[frozenset(("b", "vss"))] == pytest.approx(1e-15, rel=1e-4)


# REFUSED INPUTS
def test_netlist_without_body_nodes_is_refused(tmp_path):
    source = tmp_path / "magic.spice"
    source.write_text(NETLIST.replace("Rfloat0 body 0 1e15\n", ""))
    with pytest.raises(SystemExit):
        pex.main(source, tmp_path / "pex.spice")


def test_real_resistor_to_ground_is_not_taken_for_a_tie(tmp_path):
    source = tmp_path / "magic.spice"
    source.write_text(NETLIST.replace("Rfloat0 body 0 1e15", "Rfloat0 body 0 1e3"))
    with pytest.raises(SystemExit):
        pex.main(source, tmp_path / "pex.spice")


# UNITS JOINED
UNITS = """* mixer, extracted by Magic
.subckt mixer d s g vss
X0 d g s vss sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.13u
X1 s g d vss sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.13u
X2 d g s vss sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.13u
X3 d s vss rhigh l=14.5u w=0.5u b=0
X4 s d vss rhigh l=14.5u w=0.5u b=0
Cw0 d body 1e-15
Rfloat0 body 0 1e15
.ends mixer
"""


def test_alike_units_are_joined_and_others_kept(tmp_path):
    source, target = tmp_path / "magic.spice", tmp_path / "pex.spice"
    source.write_text(UNITS)
    pex.main(source, target)
    devices = [line for line in target.read_text().splitlines() if line.startswith("X")]
    assert devices == [
        "X0 d g s vss sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.13u m=2",
        "X2 d g s vss sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.13u",
        "X3 d s vss rhigh l=14.5u w=0.5u b=0 m=2",
    ]
