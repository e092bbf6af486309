"""Tests of the flow bench's figures (flow/figures.py) on hand-written reports."""

import importlib.util
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figs = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(figs)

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


def make_work(tmp_path, route_drc=0, antenna=0, slew=0, slack=None, drc=(15, 0), flow_ws=None):
    slack = slack or {"slow": (974.97, 0.39), "fast": (975.30, 0.13)}
    logs = tmp_path / "logs" / figs.SUB
    reports = tmp_path / "reports" / figs.SUB
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors__iter:0": 14,
        "detailedroute__route__drc_errors": route_drc,
        "detailedroute__antenna__violating__nets": antenna}))
    setup_ws = min(v[0] for v in slack.values())
    hold_ws = min(v[1] for v in slack.values())
    if flow_ws:
        setup_ws, hold_ws = flow_ws
    (logs / "6_report.json").write_text(
        '{"finish__timing__drv__max_slew": %d, "finish__timing__drv__max_cap": 0,\n'
        ' "finish__timing__drv__max_fanout": 0, "finish__power__total": 4.5e-07,\n'
        ' "finish__power__total": 6.0e-07,\n'
        ' "finish__timing__setup__ws": %r, "finish__timing__hold__ws": %r}' % (slew, setup_ws, hold_ws))
    (reports / "6_corner_slack.rpt").write_text("".join(
        f"corner {c} setup_ws {s}\ncorner {c} hold_ws {h}\n" for c, (s, h) in slack.items()))
    (reports / "6_drc.lyrdb").write_text(drc_text(*drc))
    return tmp_path


def test_known_reports(tmp_path):
    out = figs.figures(make_work(tmp_path, route_drc=3, antenna=1, slew=2, drc=(15, 4)))
    assert out["violations"] == 3 + 1 + 2 + 4          # density findings are not counted
    assert out["drc_density"] == 15 and out["drc_other"] == 4
    assert out["setup_slack_ns"] == pytest.approx(974.97)
    assert out["hold_slack_ns"] == pytest.approx(0.13)
    assert out["hold_slack_slow_ns"] == pytest.approx(0.39)


@pytest.mark.parametrize("slow,fast", [((5.0, 0.2), (7.0, -0.1)), ((7.0, -0.1), (5.0, 0.2))])
def test_worst_corner_in_both_orders(tmp_path, slow, fast):
    out = figs.figures(make_work(tmp_path, slack={"slow": slow, "fast": fast}))
    assert out["setup_slack_ns"] == 5.0
    assert out["hold_slack_ns"] == -0.1


def test_flow_worst_must_agree(tmp_path):
    with pytest.raises(figs.FigError, match="differs"):
        figs.figures(make_work(tmp_path, flow_ws=(900.0, 0.13)))


@pytest.mark.parametrize("damage", ["no_route", "no_corner", "garbled_slack", "garbled_drc",
                                    "missing_key", "one_corner", "inf_slack"])
def test_missing_or_garbled_fails(tmp_path, damage):
    work = make_work(tmp_path)
    logs, reports = work / "logs" / figs.SUB, work / "reports" / figs.SUB
    rpt = reports / "6_corner_slack.rpt"
    if damage == "no_route":
        (logs / "5_2_route.json").unlink()
    elif damage == "no_corner":
        rpt.unlink()
    elif damage == "garbled_slack":
        rpt.write_text(rpt.read_text().replace("hold_ws 0.13", "hold_ws abc"))
    elif damage == "garbled_drc":
        (reports / "6_drc.lyrdb").write_text("<report-database><items>")
    elif damage == "missing_key":
        (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    elif damage == "one_corner":
        rpt.write_text("".join(ln + "\n" for ln in rpt.read_text().splitlines() if "fast" not in ln))
    elif damage == "inf_slack":
        rpt.write_text(rpt.read_text().replace("setup_ws 974.97", "setup_ws 1e+30"))
    with pytest.raises(figs.FigError):
        figs.figures(work)


def test_command_prints_figures_and_fails_on_missing(tmp_path):
    work = make_work(tmp_path / "w")
    run = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), str(work)],
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert "violations = 0" in run.stdout and "hold_slack_ns = 0.1300" in run.stdout
    bad = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), str(tmp_path / "none")],
                         capture_output=True, text=True)
    assert bad.returncode != 0 and "violations" not in bad.stdout
