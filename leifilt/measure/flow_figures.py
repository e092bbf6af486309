"""Figures of the flow bench from the stock flow's own final reports, in its work folder WORK.

    python3 -m leifilt.measure.flow_figures WORK     (flow/run.sh, from the project's root)

Reads (DESIGN lf_seq, platform ihp-sg13g2, variant base):
  logs/.../5_2_route.json     detailed router: DRC errors, antenna-violating nets
  logs/.../6_report.json      final metrics: max slew, cap and fanout violations, worst slacks
  reports/.../6_corner_slack.rpt   at each corner (flow/corner_slack.tcl): worst setup and hold
                              slack of every path and register to register, and the SLEEP -> EN
                              path's delay and its slack against the SDC's max-delay
  reports/.../6_drc.lyrdb     the kit's minimal KLayout deck on the final GDS
and prints `name = number` lines: violations (router DRC + antenna nets + slew, cap and fanout
violations + deck findings other than density); setup_slack_ns and hold_slack_ns, register to
register, the worst over the corners (in ns), and each corner's; all_setup_slack_ns and
all_hold_slack_ns, every path (the flow's own figure, which they must equal); sleep_en_delay_ns
(the largest over the corners) and sleep_en_slack_ns (the smallest), and each corner's.
The deck's global density and coverage rules are printed as drc_density and not counted: metal
and active fill is the chip's, not the block's.
A missing file, key, corner or figure, or a line it cannot read, stops it with a non-zero status.
"""

import json
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

CORNERS = ("slow", "fast")
SUB = Path("ihp-sg13g2") / "lf_seq" / "base"
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
DRV_KEYS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
            "finish__timing__drv__max_fanout")
DENSITY_WORDS = ("density", "coverage ratio")
SLACK_KEYS = ("setup_ws", "hold_ws", "r2r_setup_ws", "r2r_hold_ws", "sleep_en_delay", "sleep_en_slack")


class FigError(Exception):
    pass


def read_metrics(path, keys):
    """{key: number} for keys from an ORFS metrics JSON; a key given twice must agree."""
    if not path.is_file():
        raise FigError(f"missing report {path}")

    def pairs(items):
        out = {}
        for k, v in items:
            if k in out and k in keys and out[k] != v:
                raise FigError(f"{path.name}: {k} given twice ({out[k]}, {v})")
            out[k] = v
        return out

    try:
        data = json.loads(path.read_text(), object_pairs_hook=pairs)
    except json.JSONDecodeError as err:
        raise FigError(f"{path.name}: not JSON ({err})")
    got = {}
    for k in keys:
        if k not in data:
            raise FigError(f"{path.name}: no {k}")
        v = data[k]
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise FigError(f"{path.name}: {k} = {v!r} is not a number")
        got[k] = float(v)
    return got


def read_corner_slack(path, corners=CORNERS):
    """{(corner, key): ns} for every key of SLACK_KEYS from lines `corner NAME KEY X`."""
    if not path.is_file():
        raise FigError(f"missing report {path}")
    got = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4 or words[0] != "corner" or words[2] not in SLACK_KEYS:
            raise FigError(f"{path.name}:{n}: unread line {line!r}")
        try:
            value = float(words[3])
        except ValueError:
            raise FigError(f"{path.name}:{n}: {words[3]!r} is not a number (no timed path?)")
        if value != value or abs(value) > 1e9:          # nan, or OpenSTA's 'no path' infinity
            raise FigError(f"{path.name}:{n}: {words[2]} {words[3]} (no timed path?)")
        key = (words[1], words[2])
        if key in got:
            raise FigError(f"{path.name}:{n}: {key} given twice")
        got[key] = value
    for c in corners:
        for k in SLACK_KEYS:
            if (c, k) not in got:
                raise FigError(f"{path.name}: no {k} at corner {c}")
    extra = {c for c, _ in got} - set(corners)
    if extra:
        raise FigError(f"{path.name}: corners {sorted(extra)} not in {list(corners)}")
    for c in corners:
        # subsets of every path: none can be worse than the worst of all
        for part, whole in (("r2r_setup_ws", "setup_ws"), ("sleep_en_slack", "setup_ws"),
                            ("r2r_hold_ws", "hold_ws")):
            if got[(c, part)] < got[(c, whole)] - 1e-3:
                raise FigError(f"{path.name}: {part} {got[(c, part)]} below {whole} {got[(c, whole)]} at {c}")
        if got[(c, "sleep_en_delay")] < 0:
            raise FigError(f"{path.name}: negative SLEEP -> EN delay at {c}")
    return got


def read_drc(path):
    """(findings other than density, density findings) from a KLayout report database."""
    if not path.is_file():
        raise FigError(f"missing report {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as err:
        raise FigError(f"{path.name}: not a report database ({err})")
    if root.find("items") is None or root.find("categories") is None:
        raise FigError(f"{path.name}: no categories or items")
    desc = {}
    for cat in root.iter("category"):
        name = cat.findtext("name", "").strip("'")
        desc[name] = cat.findtext("description", "")
    other = density = 0
    for item in root.find("items").iter("item"):
        cat = item.findtext("category", "").strip("'")
        if cat not in desc:
            raise FigError(f"{path.name}: item of unknown category {cat!r}")
        if any(w in desc[cat].lower() for w in DENSITY_WORDS):
            density += 1
        else:
            other += 1
    return other, density


def figures(work):
    work = Path(work)
    logs, reports = work / "logs" / SUB, work / "reports" / SUB
    route = read_metrics(logs / "5_2_route.json", ROUTE_KEYS)
    final = read_metrics(logs / "6_report.json",
                         DRV_KEYS + ("finish__timing__setup__ws", "finish__timing__hold__ws"))
    slack = read_corner_slack(reports / "6_corner_slack.rpt")
    drc_other, drc_density = read_drc(reports / "6_drc.lyrdb")

    out = {
        "route_drc": route[ROUTE_KEYS[0]],
        "antenna_nets": route[ROUTE_KEYS[1]],
        "max_slew_violations": final[DRV_KEYS[0]],
        "max_cap_violations": final[DRV_KEYS[1]],
        "max_fanout_violations": final[DRV_KEYS[2]],
        "drc_other": drc_other,
    }
    out["violations"] = sum(out.values())
    out["drc_density"] = drc_density
    for kind in ("setup", "hold"):
        every = min(slack[(c, f"{kind}_ws")] for c in CORNERS)
        # the flow's own worst over its corners must be the same figure
        flow_ws = final[f"finish__timing__{kind}__ws"]
        if abs(flow_ws - every) > 1e-3 + 1e-5 * abs(every):
            raise FigError(f"{kind}: worst corner slack {every} ns differs from the flow's {flow_ws} ns")
        out[f"all_{kind}_slack_ns"] = every
        out[f"{kind}_slack_ns"] = min(slack[(c, f"r2r_{kind}_ws")] for c in CORNERS)
        for c in CORNERS:
            out[f"{kind}_slack_{c}_ns"] = slack[(c, f"r2r_{kind}_ws")]
    out["sleep_en_delay_ns"] = max(slack[(c, "sleep_en_delay")] for c in CORNERS)
    out["sleep_en_slack_ns"] = min(slack[(c, "sleep_en_slack")] for c in CORNERS)
    for c in CORNERS:
        out[f"sleep_en_delay_{c}_ns"] = slack[(c, "sleep_en_delay")]
        out[f"sleep_en_slack_{c}_ns"] = slack[(c, "sleep_en_slack")]
    return out


def main(argv):
    if len(argv) != 1:
        raise FigError("usage: python3 -m leifilt.measure.flow_figures WORK")
    for name, value in figures(argv[0]).items():
        timed = "slack" in name or "delay" in name
        print(f"{name} = {value:.4f}" if timed else f"{name} = {int(value)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (FigError, OSError) as err:
        print(f"flow figures: error: {err}", file=sys.stderr)
        sys.exit(1)
