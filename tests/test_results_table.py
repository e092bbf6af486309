"""Tests of leifilt/docs/results_table.py: the worst sample in both orders, bad input fails."""

import pytest

from leifilt.docs import results_table


def _csv(tmp_path, rows, name="v.csv"):
    p = tmp_path / name
    p.write_text("row,where,value,unit,netlist\n" + "".join(f"{r}\n" for r in rows))
    return p


def test_nominal_per_corner_and_worst_sample_both_orders(tmp_path):
    lims = {"r": (-15, 15, "mV", "", "b")}
    for order in ([-3.0, 7.0], [7.0, -3.0]):
        p = _csv(tmp_path, ["r,tt,-1.5,mV,extracted", "r,ss_cold,-2.5,mV,extracted"]
                 + [f"r,tt sample {i},{v},mV,extracted" for i, v in enumerate(order)])
        head, body = results_table.table(results_table.read([p]), lims, {"b": "extracted"})
        row = dict(zip(head, body[0]))
        assert row["tt"] == "-1.5" and row["ss_cold"] == "-2.5" and row["ff_hot"] == "-"
        assert row["worst sample"].startswith("7 ") and row["source"] == "extracted"


def test_garbled_or_empty_input_fails(tmp_path):
    bad = tmp_path / "bad.csv"
    bad.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        results_table.read([bad])
    with pytest.raises(ValueError):
        results_table.read([_csv(tmp_path, ["r,tt,x,mV,schematic"])])
    with pytest.raises(ValueError):
        results_table.read([_csv(tmp_path, [])])


def test_source_names_the_extracted_leaves_and_the_schematics():
    six = set(results_table.LEAVES)
    assert results_table.source_text(six, six) == "extracted (all six leaves)"
    assert results_table.source_text(six | {"lf_seq"}, six) == "extracted (all six leaves); lf_seq as schematic"
    assert results_table.source_text({"lf_core", "lf_tgate", "lf_tgiso"}, six) == "extracted lf_core"
    assert results_table.source_text({"lf_ota", "lf_bias"}, six) == "extracted lf_bias, lf_ota"
    assert results_table.source_text({"lf_ota", "lf_bias"}, {"lf_ota"}) == "extracted lf_ota; lf_bias as schematic"
    assert results_table.source_text({"lf_ota"}, set()) == "schematic"
    assert results_table.source_text({"lf_clkgen", "lf_tgate"}, six) == "extracted lf_clkgen; lf_tgate as schematic"
    assert results_table.source_text({"lf_core"}, six, command=True) == "model, from extracted lf_core"


def test_cells_of_follows_the_levels_above_the_leaves():
    levels = {"top": ["mid", "lf_seq"], "mid": ["lf_core", "lf_ota"]}
    assert results_table.cells_of(["top"], levels) == {"lf_core", "lf_ota", "lf_seq"}
    assert results_table.cells_of(["lf_bias"], levels) == {"lf_bias"}


def test_every_row_name_is_unique_across_the_configurations():
    import tomllib
    from leifilt import ROOT
    names = [s["name"] for p in sorted((ROOT / "signoff").glob("*.toml"))
             for s in tomllib.loads(p.read_text()).get("spec", [])]
    assert len(names) == len(set(names))
