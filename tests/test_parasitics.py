import pathlib

import pytest

from leifilt.layout import parasitics

CASE = pathlib.Path(__file__).parent / "cases" / "dr3_small.spice"


def test_known_answer():
    f = parasitics.dr3_figures(CASE.read_text())
    assert f["s1_unshared_ff"] == pytest.approx(2.5)
    assert f["s2_unshared_ff"] == pytest.approx(3.25)
    assert f["s3_unshared_ff"] == pytest.approx(1.75)
    assert f["s1_n3_ff"] == pytest.approx(0.0)
    assert f["s3_n3_ff"] == pytest.approx(0.75)
    assert f["unshared_max_ff"] == pytest.approx(3.25)
    assert f["n3_max_ff"] == pytest.approx(0.75)
    assert f["n3_na_coupling_ff"] == pytest.approx(1.5)       # both orders of the pins, any case
    assert f["n3_n1_coupling_ff"] == pytest.approx(4.0)
    assert f["n3_n2_coupling_ff"] == pytest.approx(30.0)
    assert f["n3_vss_coupling_ff"] == pytest.approx(0.0)


def test_n3_coupling_kept_apart_per_node():
    text = CASE.read_text().replace("Cw9 N3 N1 4f", "Cw9 N3 N1 0.5f").replace("Cw7 N3 NA 0.2f", "Cw7 N3 NA 8.2f")
    f = parasitics.dr3_figures(text)
    assert f["n3_na_coupling_ff"] == pytest.approx(9.5)
    assert f["n3_n1_coupling_ff"] == pytest.approx(0.5)
    # a capacitor from NA to N1 is neither
    f = parasitics.dr3_figures(CASE.read_text() + "Cx NA N1 50f\n")
    assert f["n3_na_coupling_ff"] == pytest.approx(1.5) and f["n3_n1_coupling_ff"] == pytest.approx(4.0)


def test_missing_na_fails():
    text = "\n".join(l for l in CASE.read_text().splitlines() if " NA " not in l.upper() + " ")
    with pytest.raises(ValueError):
        parasitics.dr3_figures(text)


def test_worst_in_both_orders():
    text = CASE.read_text()
    swapped = text.replace("Cw2 s2 VSS 3.0e-15", "Cw2 s2 VSS 0.5e-15").replace("Cw0 s1 VSS 2f", "Cw0 s1 VSS 4f")
    swapped = swapped.replace("Cw3 N3 s2 0.25f", "Cw3 N3 s2 0.9f")
    f = parasitics.dr3_figures(swapped)
    assert f["unshared_max_ff"] == pytest.approx(4.5)      # now s1
    assert f["n3_max_ff"] == pytest.approx(0.9)            # now s2


def test_missing_node_fails():
    with pytest.raises(ValueError):
        parasitics.dr3_figures(CASE.read_text().replace("s3", "x3"))


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        parasitics.dr3_figures(CASE.read_text().replace("Cw6 N1 VSS 100f", "Cw6 N1 VSS fF"))


def test_no_capacitor_fails():
    text = "\n".join(l for l in CASE.read_text().splitlines() if not l.startswith(("Cw", "+")))
    with pytest.raises(ValueError):
        parasitics.dr3_figures(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        parasitics.main([str(tmp_path / "none.spice")])


def eff_case(s_side="10u", s_wire="2f", n1_units=2, n1_wire="4f"):
    """Units of 10 um (151.6 fF at 1.5 fF/um^2 and 40 aF/um) on N1..N3; S1..S3 of s_side."""
    lines = [".subckt lf_core VDD VSS N1 N2 N3", "Cna NA VSS 1f"]
    for k in (1, 2, 3):
        lines.append(f"XS{k} s{k} VSS cap_cmim w={s_side} l={s_side}")
        lines.append(f"Cs{k} s{k} VSS {s_wire if k == 1 else '2f'}")
        for i in range(n1_units if k == 1 else 2):
            lines.append(f"XN{k}_{i} N{k} VSS cap_cmim l=10u w=10u")
        lines.append(f"Cn{k} N{k} VSS {n1_wire if k == 1 else '4f'}")
    lines.append(".ends lf_core")
    return "\n".join(lines) + "\n"


def test_eff_ratio_known_answer():
    f = parasitics.dr3_figures(eff_case())
    assert f["s1_total_ff"] == pytest.approx(153.6)          # 151.6 + 2
    assert f["n1_unit_ff"] == pytest.approx(153.6)           # (2 x 151.6 + 4) / 2
    assert f["cs_eff_err_pct"] == pytest.approx(0.0, abs=1e-9)
    # a switched unit of 20 um: 600 + 3.2 + 2 fF, four times an array unit and more
    f = parasitics.dr3_figures(eff_case(s_side="20u"))
    assert f["s2_eff_err_pct"] == pytest.approx(100 * (605.2 / 153.6 - 1))


def test_eff_ratio_worst_signed_in_both_orders():
    # S1 over (+): 10 fF more wire on S1 only
    f = parasitics.dr3_figures(eff_case(s_wire="12f"))
    assert f["cs_eff_err_pct"] == pytest.approx(100 * (163.6 / 153.6 - 1))
    assert f["cs_eff_err_pct"] > 0
    # S1 under (-): N1's wiring 30 fF (15 a unit), the others as before
    f = parasitics.dr3_figures(eff_case(n1_wire="30f"))
    assert f["cs_eff_err_pct"] == pytest.approx(100 * (153.6 / 166.6 - 1))
    assert f["cs_eff_err_pct"] < 0


def test_eff_ratio_needs_units():
    with pytest.raises(ValueError):
        parasitics.dr3_figures(eff_case().replace("XS2 s2 VSS cap_cmim", "XS2 s2 VSS cap_other"))
    with pytest.raises(ValueError):
        parasitics.dr3_figures(eff_case().replace("w=10u l=10u", "w=10u"))
    with pytest.raises(ValueError):
        parasitics.dr3_figures(eff_case().replace("l=10u w=10u", "l=ten w=10u"))
