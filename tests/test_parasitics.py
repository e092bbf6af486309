import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import parasitics  # noqa: E402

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
