"""Tests of the flow bench's figures (leifilt.measure.flow_figures) on hand-written reports."""

import json
import pathlib
import subprocess
import sys

import pytest

import leifilt.measure.flow_figures as figs

ROOT = pathlib.Path(__file__).resolve().parent.parent

DRC_HEAD = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>'M1.j/k'</name><description>Global Metal1 density [%] = 35.0 .. 60.0</description></category>
  <category><name>'M2.b'</name><description>Min. Metal2 space = 0.21</description></category>
 </categories>
 <cells><cell><name>lf_seq</name></cell></cells>
 <items>
"""


def drc_text(density, other):
    items = ("  <item><category>'M1.j/k'</category><cell>lf_seq</cell></item>\n" * density
             + "  <item><category>'M2.b'</category><cell>lf_seq</cell></item>\n" * other)
    return DRC_HEAD + items + " </items>\n</report-database>\n"


# each corner: every path's (setup, hold), register to register's (setup, hold), SLEEP -> EN's (delay, slack)
SLACK = {"slow": ((99.6, 0.39), (3893.12, 0.41), (0.4, 99.6)),
         "fast": ((99.8, 0.13), (3897.50, 0.13), (0.2, 99.8))}


def slack_text(slack):
    lines = []
    for c, ((s, h), (rs, rh), (d, ds)) in slack.items():
        lines += [f"corner {c} setup_ws {s}", f"corner {c} hold_ws {h}",
                  f"corner {c} r2r_setup_ws {rs}", f"corner {c} r2r_hold_ws {rh}",
                  f"corner {c} sleep_en_delay {d}", f"corner {c} sleep_en_slack {ds}"]
    return "".join(ln + "\n" for ln in lines)


def make_work(tmp_path, route_drc=0, antenna=0, slew=0, slack=None, drc=(15, 0), flow_ws=None):
    slack = slack or SLACK
    logs = tmp_path / "logs" / figs.SUB
    reports = tmp_path / "reports" / figs.SUB
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors__iter:0": 14,
        "detailedroute__route__drc_errors": route_drc,
        "detailedroute__antenna__violating__nets": antenna}))
    setup_ws = min(v[0][0] for v in slack.values())
    hold_ws = min(v[0][1] for v in slack.values())
    if flow_ws:
        setup_ws, hold_ws = flow_ws
    (logs / "6_report.json").write_text(
        '{"finish__timing__drv__max_slew": %d, "finish__timing__drv__max_cap": 0,\n'
        ' "finish__timing__drv__max_fanout": 0, "finish__power__total": 4.5e-07,\n'
        ' "finish__power__total": 6.0e-07,\n'
        ' "finish__timing__setup__ws": %r, "finish__timing__hold__ws": %r}' % (slew, setup_ws, hold_ws))
    (reports / "6_corner_slack.rpt").write_text(slack_text(slack))
    (reports / "6_drc.lyrdb").write_text(drc_text(*drc))
    return tmp_path


def test_known_reports(tmp_path):
    out = figs.figures(make_work(tmp_path, route_drc=3, antenna=1, slew=2, drc=(15, 4)))
    assert out["violations"] == 3 + 1 + 2 + 4          # density findings are not counted
    assert out["drc_density"] == 15 and out["drc_other"] == 4
    assert out["setup_slack_ns"] == pytest.approx(3893.12)      # register to register
    assert out["hold_slack_ns"] == pytest.approx(0.13)
    assert out["hold_slack_slow_ns"] == pytest.approx(0.41)
    assert out["setup_slack_fast_ns"] == pytest.approx(3897.50)
    assert out["all_setup_slack_ns"] == pytest.approx(99.6)     # every path: SLEEP -> EN sets it
    assert out["all_hold_slack_ns"] == pytest.approx(0.13)
    assert out["sleep_en_delay_ns"] == pytest.approx(0.4)       # the larger delay
    assert out["sleep_en_slack_ns"] == pytest.approx(99.6)      # the smaller slack
    assert out["sleep_en_delay_fast_ns"] == pytest.approx(0.2)
    assert out["sleep_en_slack_fast_ns"] == pytest.approx(99.8)


@pytest.mark.parametrize("slow,fast", [((5.0, 0.2), (7.0, -0.1)), ((7.0, -0.1), (5.0, 0.2))])
def test_worst_corner_in_both_orders(tmp_path, slow, fast):
    slack = {"slow": ((1.0, -0.3), slow, (3.0, 1.0)), "fast": ((2.0, -0.3), fast, (2.0, 2.0))}
    out = figs.figures(make_work(tmp_path, slack=slack))
    assert out["setup_slack_ns"] == 5.0
    assert out["hold_slack_ns"] == -0.1
    assert out["sleep_en_delay_ns"] == 3.0 and out["sleep_en_slack_ns"] == 1.0


def test_flow_worst_must_agree(tmp_path):
    with pytest.raises(figs.FigError, match="differs"):
        figs.figures(make_work(tmp_path, flow_ws=(900.0, 0.13)))


@pytest.mark.parametrize("part", ["r2r_setup", "r2r_hold", "sleep_en"])
def test_part_worse_than_every_path_fails(tmp_path, part):
    (s, h), (rs, rh), (d, ds) = SLACK["slow"]
    if part == "r2r_setup":
        rs = s - 1.0
    elif part == "r2r_hold":
        rh = h - 0.2
    else:
        ds = s - 1.0
    with pytest.raises(figs.FigError, match="below"):
        figs.figures(make_work(tmp_path, slack={**SLACK, "slow": ((s, h), (rs, rh), (d, ds))}))


@pytest.mark.parametrize("damage", ["no_route", "no_corner", "garbled_slack", "garbled_drc",
                                    "missing_key", "one_corner", "inf_slack", "no_r2r_setup",
                                    "no_r2r_hold", "no_sleep_en", "sleep_en_none", "garbled_delay",
                                    "unknown_key", "negative_delay"])
def test_missing_or_garbled_fails(tmp_path, damage):
    work = make_work(tmp_path)
    logs, reports = work / "logs" / figs.SUB, work / "reports" / figs.SUB
    rpt = reports / "6_corner_slack.rpt"
    text = rpt.read_text()

    def drop(word):
        rpt.write_text("".join(ln + "\n" for ln in text.splitlines() if word not in ln))

    if damage == "no_route":
        (logs / "5_2_route.json").unlink()
    elif damage == "no_corner":
        rpt.unlink()
    elif damage == "garbled_slack":
        rpt.write_text(text.replace("r2r_hold_ws 0.13", "r2r_hold_ws abc"))
    elif damage == "garbled_drc":
        (reports / "6_drc.lyrdb").write_text("<report-database><items>")
    elif damage == "missing_key":
        (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    elif damage == "one_corner":
        drop("fast")
    elif damage == "inf_slack":
        rpt.write_text(text.replace("r2r_setup_ws 3893.12", "r2r_setup_ws 1e+30"))
    elif damage == "no_r2r_setup":
        drop("slow r2r_setup_ws")
    elif damage == "no_r2r_hold":
        drop("fast r2r_hold_ws")
    elif damage == "no_sleep_en":
        drop("sleep_en")
    elif damage == "sleep_en_none":
        rpt.write_text(text.replace("slow sleep_en_slack 99.6", "slow sleep_en_slack none"))
    elif damage == "garbled_delay":
        rpt.write_text(text.replace("fast sleep_en_delay 0.2", "fast sleep_en_delay 0.2 ns"))
    elif damage == "unknown_key":
        rpt.write_text(text + "corner slow recovery_ws 12.0\n")
    elif damage == "negative_delay":
        rpt.write_text(text.replace("fast sleep_en_delay 0.2", "fast sleep_en_delay -0.2"))
    with pytest.raises(figs.FigError):
        figs.figures(work)


def test_command_prints_figures_and_fails_on_missing(tmp_path):
    work = make_work(tmp_path / "w")
    cmd = [sys.executable, "-m", "leifilt.measure.flow_figures"]
    run = subprocess.run(cmd + [str(work)], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0
    for line in ("violations = 0", "hold_slack_ns = 0.1300", "setup_slack_ns = 3893.1200",
                 "sleep_en_delay_ns = 0.4000", "sleep_en_slack_ns = 99.6000"):
        assert line in run.stdout.splitlines()
    bad = subprocess.run(cmd + [str(tmp_path / "none")], capture_output=True, text=True, cwd=ROOT)
    assert bad.returncode != 0 and "violations" not in bad.stdout
