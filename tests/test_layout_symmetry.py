import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import symmetry  # noqa: E402

NETLIST = ROOT / "build/pex/mixer.spice"
LIMIT_F = 0.1e-15


@pytest.fixture(scope="module")
def coupling():
    # The drawn mixer is judged as extracted, so a missing netlist fails rather than skips.
    assert NETLIST.exists(), f"{NETLIST} is missing: run make pex first"
    return symmetry.read(NETLIST)


# THE DRAWN MIXER
def test_rf_and_lo_nets_are_kept_apart(coupling):
    value, pair = symmetry.rf_to_lo(coupling)[0]
    assert value < LIMIT_F, f"{'-'.join(sorted(pair))} {value * 1e15:.3f} fF"


@pytest.mark.parametrize("name", ["out", "both"])
def test_core_is_symmetric_where_it_sets_the_output_offset(coupling, name):
    rows = [row for row in symmetry.differences(coupling, name) if row[1] & symmetry.CORE_NETS]
    difference, pair, image = rows[0]
    assert difference < LIMIT_F, (f"{'-'.join(sorted(pair))} against {'-'.join(sorted(image))}: "
                                  f"{difference * 1e15:.3f} fF")


# THE CHECK ITSELF
def test_one_sided_lo_coupling_is_found():
    coupling = {frozenset(("g1", "lgp")): 2.6e-15, frozenset(("g2", "lgn")): 2.7e-15,
                frozenset(("out_p", "cs1")): 5.7e-15, frozenset(("out_n", "cs1")): 4.8e-15}
    assert symmetry.rf_to_lo(coupling)[0][0] == pytest.approx(2.7e-15)
    found = [row[0] for row in symmetry.differences(coupling, "out")]
    assert found == pytest.approx([2.7e-15, 2.6e-15, 0.9e-15])
