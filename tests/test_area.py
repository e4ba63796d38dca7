"""Area estimate"""

import pytest

from kosa_pulse.area import device_areas, leaf_total, metres

NETLIST = """\
.subckt core a b vdd vss
xdisc a b vdd vss disc
.ends
.subckt disc a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XM2 a b vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=2
XC1 a vss cap_cmim w=10u l=10u m=1
XR1 a b vss rppd w=0.5e-6 l=20u m=1 b=2
XW1 a vss cparasitic C=2f
.ends
"""


def test_lengths_with_prefixes():
    assert metres("0.5u") == pytest.approx(0.5e-6)
    assert metres("0.5e-6") == pytest.approx(0.5e-6)
    with pytest.raises(ValueError):
        metres("0.5x")


def test_areas_add_subcircuits_into_the_leaf():
    total = leaf_total(device_areas(NETLIST), "core")
    assert total["mos"] == pytest.approx(1.0 + 2.0)
    assert total["mim"] == pytest.approx(100.0)
    assert total["res"] == pytest.approx(10.0)
    assert total["devices"] == 4
