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
