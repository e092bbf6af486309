"""leifilt.measure.idd: the active current from its two runs."""

import pytest

from leifilt.measure import idd

VDD_LOG = "Circuit: idd\nrun_low_v = 1.19\nidd_vdd_ua = 15.5\nidd_vddl_analog_ua = 0.75\n"
SEQ_LOG = "run_low_v = 1.2\nidd_vddl_seq_ua = 2.25\n"


def runs():
    return {"idd_vdd.sp": idd.figures(VDD_LOG, idd.DECKS["idd_vdd.sp"]),
            "idd_seq.sp": idd.figures(SEQ_LOG, idd.DECKS["idd_seq.sp"])}


def test_total_adds_vdd_and_both_vddl_parts():
    f = idd.total(runs(), 1.2)
    assert f["idd_vddl_ua"] == pytest.approx(3.0)
    assert f["idd_ua"] == pytest.approx(18.5)
    assert f["idd_vdd_ua"] == pytest.approx(15.5) and f["idd_vddl_seq_ua"] == pytest.approx(2.25)


def test_a_missing_or_repeated_figure_fails():
    with pytest.raises(ValueError):
        idd.figures(VDD_LOG.replace("idd_vdd_ua = 15.5\n", ""), idd.DECKS["idd_vdd.sp"])
    with pytest.raises(ValueError):
        idd.figures(SEQ_LOG + "idd_vddl_seq_ua = 2.25\n", idd.DECKS["idd_seq.sp"])


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError):
        idd.figures(SEQ_LOG.replace("2.25", "2.2.5"), idd.DECKS["idd_seq.sp"])


@pytest.mark.parametrize("deck", ["idd_vdd.sp", "idd_seq.sp"])
def test_a_sequencer_that_is_not_running_fails(deck):
    r = runs()
    r[deck]["run_low_v"] = 0.3
    with pytest.raises(ValueError):
        idd.total(r, 1.2)
