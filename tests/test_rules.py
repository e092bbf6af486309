import pytest

import klayout.db as db

from leifilt.layout import rules


def layout_with(shapes):
    """A one-cell layout from {layer: [(x1, y1, x2, y2) in um]}."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("T")
    for name, boxes in shapes.items():
        li = ly.layer(*rules.LAYERS[name])
        for b in boxes:
            top.shapes(li).insert(db.DBox(*b))
    return ly, top


def nmos_and_tie(tie_x):
    """An N+ area 1 x 0.3 um at the origin, a substrate tie 1 x 1 um at x = tie_x."""
    return {"Activ": [(0, 0, 1, 0.3), (tie_x, 0, tie_x + 1, 1)], "pSD": [(tie_x - 0.2, -0.2, tie_x + 1.2, 1.2)]}


def test_lu_b_known_distance():
    ly, top = layout_with(nmos_and_tie(5.0))
    assert rules.lu_b_max_um(ly, top) == pytest.approx(4.0 + 1.0, abs=0.06)   # the far end, x = 0


def test_lu_b_fails_beyond_20um():
    ly, top = layout_with(nmos_and_tie(25.0))
    assert rules.lu_b_max_um(ly, top) > 20.0


def test_lu_b_worst_in_both_orders():
    near, far = (0, 0, 1, 0.3), (0, 30, 1, 30.3)
    tie = (0, 10, 1, 11)
    for order in ([near, far], [far, near]):
        ly, top = layout_with({"Activ": order + [tie], "pSD": [(-0.2, 9.8, 1.2, 11.2)]})
        assert rules.lu_b_max_um(ly, top) == pytest.approx(30.3 - 11.0, abs=0.06)   # far top edge


def test_lu_b_ignores_nplus_in_nwell_and_needs_a_tie():
    ly, top = layout_with({"Activ": [(0, 0, 1, 1)], "NWell": [(-1, -1, 2, 2)]})
    assert rules.lu_b_max_um(ly, top) == 0.0
    ly, top = layout_with({"Activ": [(0, 0, 1, 0.3)]})
    with pytest.raises(ValueError):
        rules.lu_b_max_um(ly, top)


def two_lines(layer, w1, w2, gap, run):
    return {layer: [(0, 0, run, w1), (0, w1 + gap, run, w1 + gap + w2)]}


@pytest.mark.parametrize("layer,wide,gap_fail,gap_pass", [
    ("M1", 0.5, 0.20, 0.23),        # M1.e 0.22 beside a line over 0.3 um
    ("M2", 0.5, 0.22, 0.25),        # M2.e 0.24 beside a line over 0.39 um
    ("M4", 0.5, 0.22, 0.25),
])
def test_wide_space_e(layer, wide, gap_fail, gap_pass):
    rule = next(r for r in rules.WIDE_RULES if r[1] == layer and r[0].endswith("_e"))
    for gap, n in ((gap_fail, 1), (gap_pass, 0)):
        ly, top = layout_with(two_lines(layer, wide, 0.2, gap, 3.0))
        assert (rules.wide_space_violations(ly, top, *rule[1:]) > 0) == bool(n), gap
    # the same gap between two narrow lines is no wide-line case
    ly, top = layout_with(two_lines(layer, 0.2, 0.2, gap_fail, 3.0))
    assert rules.wide_space_violations(ly, top, *rule[1:]) == 0


def test_wide_space_f_on_metal3():
    rule = next(r for r in rules.WIDE_RULES if r[0] == "m3_f")
    ly, top = layout_with(two_lines("M3", 12.0, 12.0, 0.5, 12.0))
    assert rules.wide_space_violations(ly, top, *rule[1:]) > 0
    ly, top = layout_with(two_lines("M3", 12.0, 12.0, 0.7, 12.0))
    assert rules.wide_space_violations(ly, top, *rule[1:]) == 0
    ly, top = layout_with(two_lines("M3", 12.0, 12.0, 0.5, 9.0))    # run under 10 um
    assert rules.wide_space_violations(ly, top, *rule[1:]) == 0


def test_wide_space_topmetal2():
    rule = next(r for r in rules.WIDE_RULES if r[0] == "tm2_br")
    ly, top = layout_with(two_lines("TM2", 6.0, 2.0, 4.0, 60.0))
    assert rules.wide_space_violations(ly, top, *rule[1:]) > 0
    ly, top = layout_with(two_lines("TM2", 6.0, 2.0, 5.5, 60.0))
    assert rules.wide_space_violations(ly, top, *rule[1:]) == 0
    ly, top = layout_with(two_lines("TM2", 6.0, 2.0, 4.0, 40.0))    # run under 50 um
    assert rules.wide_space_violations(ly, top, *rule[1:]) == 0


def test_figures_sum_the_rules():
    shapes = nmos_and_tie(3.0)
    shapes.update(two_lines("M1", 0.5, 0.2, 0.2, 3.0))
    ly, top = layout_with(shapes)
    f = rules.figures(ly, top)
    assert f["m1_e_viol"] > 0 and f["wide_space_viol"] == sum(v for k, v in f.items() if k.endswith("_viol") and k != "wide_space_viol")


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ValueError):
        rules.load(tmp_path / "none.gds")
    bad = tmp_path / "bad.gds"
    bad.write_text("not a layout\n")
    with pytest.raises(ValueError):
        rules.load(bad)
    with pytest.raises(SystemExit):
        rules.main([str(bad)])


def test_layout_must_be_the_extracted_one(tmp_path):
    ly, top = layout_with({"Activ": [(0, 0, 1, 0.3)], "GatPoly": [(0.4, -0.2, 0.6, 0.5)],
                           "MIM": [(5, 5, 10, 10)]})
    good = ".subckt T A B\nX1 A G B VSS sg13_hv_nmos w=0.3u l=0.45u\nX2 A VSS cap_cmim w=5u l=5u\n.ends\n"
    rules.check_against_netlist(ly, top, good)
    with pytest.raises(ValueError):
        rules.check_against_netlist(ly, top, good.replace("X2 A VSS cap_cmim w=5u l=5u\n", ""))
    with pytest.raises(ValueError):
        rules.check_against_netlist(ly, top, good.replace(".subckt T", ".subckt U"))


def test_netlist_counts_only_the_cell():
    ly, top = layout_with({"Activ": [(0, 0, 1, 0.3)], "GatPoly": [(0.4, -0.2, 0.6, 0.5)]})
    text = (".subckt T A B\nX1 A G B VSS sg13_hv_nmos w=0.3u l=0.45u\n.ends\n"
            ".subckt other A B\nX1 A G B VSS sg13_hv_nmos w=0.3u l=0.45u\n.ends\n")
    rules.check_against_netlist(ly, top, text)
