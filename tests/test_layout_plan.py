import importlib.util

import pytest

from leifilt import ROOT, constants

# layout/lf_core.py is a KLayout script, not a module of the package: loaded from its file
_spec = importlib.util.spec_from_file_location("lf_core", ROOT / "layout" / "lf_core.py")
lf_core = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lf_core)


def sites_of(m, node):
    return [k for k, v in m.items() if v == node]


def test_unit_counts_follow_sizes():
    m = lf_core.site_map()
    assert len(sites_of(m, "NA")) == constants.CAA_UNITS
    for k in range(3):
        assert len(sites_of(m, f"N{k+1}")) == constants.C_UNITS[k]
        assert len(sites_of(m, f"S{k+1}")) == constants.CS_UNITS[k]
    assert len(m) == 411 and all(0 <= c < 22 and 0 <= r < 21 for c, r in m)


@pytest.mark.parametrize("node", ["NA", "N1", "N2", "N3"])
def test_common_centroid(node):
    s = sites_of(lf_core.site_map(), node)
    assert sum(c for c, _ in s) / len(s) == pytest.approx(10.5)
    assert sum(r for _, r in s) / len(s) == pytest.approx(10.0)


def test_switched_units_on_the_first_row_among_dummies():
    m = lf_core.site_map()
    for s, c in lf_core.CS_COL.items():
        assert m[(c, 0)] == s
        for q in ((c - 1, 0), (c + 1, 0), (c, 1), (c - 1, 1), (c + 1, 1)):
            assert q not in m, (s, q)


def test_neighbours_of_the_same_or_the_next_section():
    allowed = {"NA": {"NA", "N1"}, "N1": {"NA", "N1", "N2"}, "N2": {"N1", "N2", "N3"}, "N3": {"N2", "N3"}}
    m = lf_core.site_map()
    for (c, r), n in m.items():
        if n.startswith("S"):
            continue
        for q in ((c + 1, r), (c, r + 1), (c + 1, r + 1), (c + 1, r - 1)):
            if q in m and not m[q].startswith("S"):
                assert m[q] in allowed[n], ((c, r), n, q, m[q])
    assert lf_core.loud_neighbours() == []


def test_loud_neighbours_caught_in_both_orders():
    assert lf_core.loud_neighbours(["AA", "N1", "N2", "N3"]) == []
    assert lf_core.loud_neighbours(["AA", "N3", "N2"]) == [(0, "NA", "N3")]
    assert lf_core.loud_neighbours(["N2", "pN3", "pAA"]) == [(1, "N3", "NA")]
    assert lf_core.loud_neighbours(["N1", "N3"]) == [(0, "N1", "N3")]
    assert lf_core.loud_neighbours(["N3", "N1"]) == [(0, "N3", "N1")]


def test_column_order_mirrored_with_the_partials_in_the_middle():
    assert lf_core.COLS == lf_core.COLS[::-1]
    assert [c.startswith("p") for c in lf_core.COLS] == [False] * 7 + [True] * 8 + [False] * 7


def test_switched_units_between_their_sections():
    """Sk's site and its side neighbours belong to sections k-1..k+1, never N3 for S1 and S2."""
    for k, (s, c) in enumerate(sorted(lf_core.CS_COL.items())):
        near = {lf_core.COLS[q].lstrip("p").replace("AA", "NA") for q in (c - 1, c, c + 1)}
        assert all(abs(lf_core.LOUDNESS[n] - k - 0.5) <= 1.5 for n in near), (s, near)
        if k < 2:
            assert "N3" not in near


def test_dummies_must_reach_the_ring():
    lf_core.check_dummies_joined({(0, 0): "DUM", (1, 0): "DUM", (1, 1): "DUM", (2, 2): "NA"})
    with pytest.raises(SystemExit):
        lf_core.check_dummies_joined({(0, 0): "DUM", (1, 0): "DUM", (3, 3): "DUM", (2, 2): "NA"})


def test_switched_units_trimmed_and_centred():
    assert constants.CU_SIDE_UM - 0.5 < constants.CS_SIDE_UM < constants.CU_SIDE_UM
    assert lf_core.CS_SIDE == f"{constants.CS_SIDE_UM:.2f}u" and lf_core.CU_SIDE == f"{constants.CU_SIDE_UM:.2f}u"
    assert 2 * lf_core.CS_OFF + constants.CS_SIDE_UM == pytest.approx(constants.CU_SIDE_UM)


def test_netlist_isolation_gate_and_ports():
    from leifilt.gen import core as gen_core
    text = gen_core.netlist()
    assert ".subckt lf_core VDD VSS VIN RUNH RUNHB P1 P1B P2 P2B N1 N2 N3\n" in text
    assert "\nXTAA NA RA10 RUNH RUNHB VDD VSS lf_tgiso\n" in text
    assert "\nXRAA10 RA9 RA10 VSS rppd " in text and " NA VSS rppd" not in text
    s = f"w={constants.CS_SIDE_UM:.2f}u l={constants.CS_SIDE_UM:.2f}u"
    for k in (1, 2, 3):
        assert f"\nXCS{k}_1 S{k} VSS cap_cmim {s}\n" in text
    assert text.count(f"cap_cmim w={constants.CU_SIDE_UM:.2f}u") == constants.CAA_UNITS + sum(constants.C_UNITS)


def test_isolation_gate_drawn_as_its_netlist():
    text = (ROOT / "ip" / "lf_tgiso.spice").read_text()
    assert f"sg13_hv_nmos w={lf_core.ISO_NW} l={lf_core.ISO_NL}u " in text
    assert f"sg13_hv_pmos w={lf_core.ISO_PW} l={lf_core.ISO_PL}u " in text
