"""leifilt.layout.sizes: exact drawn-against-schematic sizes on small netlists written here: fingers
split by ng, leaves expanded, dummies left out of the drawn side, a 1 % slip and a missing finger
found in both directions, unreadable input failing."""

import pytest

from leifilt.layout import sizes

SCH = """
.subckt lf_x VDD VSS A B
XM1 A B VSS VSS sg13_hv_nmos w=39.9u l=1.5u ng=3
XR1 A B VSS rppd w=1u l=45.83u
XT1 A B VDD VSS lf_y
.ends lf_x
.subckt lf_y P Q VDD VSS
XC1 P VSS cap_cmim w=18.26u l=18.26u
.ends lf_y
"""
EXT = """
.subckt lf_x VDD VSS A B
X1 A B VSS VSS sg13_hv_nmos ad=1p w=13.3u l=1.5u
X2 VSS B A VSS sg13_hv_nmos w=13.3u l=1.5u
X3 A B VSS VSS sg13_hv_nmos w=13.3u l=1.5u
X4 VSS VSS VSS VSS sg13_hv_nmos w=6u l=1.5u
X5 A B VSS rppd l=45.83u w=1u b=0
X6 VSS VSS VSS rppd l=45.83u w=1u b=0
X7 A VSS cap_cmim w=18.26u l=18.26u
X8 VSS VSS cap_cmim w=18.26u l=18.26u
.ends lf_x
"""


def counts(text, cell, drop=False):
    return sizes.devices(sizes.subckts(text), cell, drop)


def test_equal_with_fingers_leaves_and_dummies():
    a, b = counts(SCH, "lf_x"), counts(EXT, "lf_x", drop=True)
    assert a == b
    assert a[("sg13_hv_nmos", 133000, 15000)] == 3
    # the dummies count only when kept
    assert counts(EXT, "lf_x")[("sg13_hv_nmos", 60000, 15000)] == 1


def test_a_one_percent_slip_and_a_missing_finger_are_found_both_ways():
    slip = EXT.replace("X2 VSS B A VSS sg13_hv_nmos w=13.3u", "X2 VSS B A VSS sg13_hv_nmos w=13.33u")
    a, b = counts(SCH, "lf_x"), counts(slip, "lf_x", drop=True)
    assert (a - b) == {("sg13_hv_nmos", 133000, 15000): 1}
    assert (b - a) == {("sg13_hv_nmos", 133300, 15000): 1}
    short = EXT.replace("X3 A B VSS VSS sg13_hv_nmos w=13.3u l=1.5u\n", "")
    assert (counts(SCH, "lf_x") - counts(short, "lf_x", drop=True)) == {("sg13_hv_nmos", 133000, 15000): 1}
    extra = EXT.replace("X8 VSS VSS", "X8 A VSS")
    assert (counts(extra, "lf_x", drop=True) - counts(SCH, "lf_x")) == {("cap_cmim", 182600, 182600): 1}


def test_unreadable_input_fails():
    with pytest.raises(ValueError):
        sizes.subckts("* nothing here\n")
    with pytest.raises(ValueError):
        counts(SCH.replace("w=1u l=45.83u", "w=1q l=45.83u"), "lf_x")
    with pytest.raises(ValueError):
        counts(SCH.replace("rppd", "mystery"), "lf_x")
    with pytest.raises(ValueError):
        counts(SCH, "lf_z")
