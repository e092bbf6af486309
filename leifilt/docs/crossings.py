"""Run each block's shortest bench at the corner crossings and write doc/crossings.md.

Run once, outside CI:  make crossings   (or python3 -m leifilt.docs.crossings [--only BENCH:CORNER ...])
Each run is `signoff sim crossings/crossings.toml BENCH --corner CORNER --samples 0 -j 1`, two at a
time; the table takes signoff's own verdict on each row ("met"/"missed") from its output.  A run
that prints no row, or ends in an error, is listed as not run: never as met.
"""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from leifilt import ROOT

CONFIG = "crossings/crossings.toml"
# benches of a drawn leaf's own configuration
BENCH_CONFIG = {"lvlshift": "crossings/lf_lvlshift.toml"}
OUT_MD = ROOT / "doc" / "crossings.md"

# the blocks' shortest benches
ALL_BENCHES = ("pm", "startup", "clk", "inject", "drv", "bufdc")
# slow-cold, fast-hot at low supply, passives against transistors
MAIN_CORNERS = ("ss_cold", "ff_hot_lo", "ss_cold_bcs", "ff_hot_wcs")
# sf and fs at -40 and 85 C, 3.0 and 3.6 V
SKEW_CORNERS = tuple(f"{p}_{t}_{v}" for p in ("sf", "fs") for t in ("cold", "hot") for v in ("lo", "hi"))
SKEW_BENCHES = ("inject", "drv", "bufdc", "pm")
# the whole circuit on the extracted core: dcerr where the driver's DC error was worst in the first
# cut (ss, 85 C, 3.6 V) and where the switches' residual at the 50 % level is largest (fs, -40 C,
# 3.6 V); tau1 with the passives against the transistors
WHOLE = (("dcerr", "ss_hot_hi"), ("dcerr", "fs_cold_hi"), ("tau1", "ss_cold_bcs"), ("tau1", "ff_hot_wcs"))
# design review LD3: VDDL 1.08 V with VDD 3.6 V and 1.32 V with 3.0 V, for the shifters, the clocks
# and the sleep bench (which runs at 85 C at every corner)
X_HI = ("tt_x_hi", "ss_cold_x_hi", "sf_cold_x_hi")
X_LO = ("tt_x_lo", "ff_hot_x_lo", "fs_hot_x_lo")
SUPPLY_PAIRS = ([("clk", c) for c in X_HI + X_LO] + [("lvlshift", c) for c in X_HI]
                + [("sleep", "ss_cold_x_hi"), ("sleep", "ff_hot_x_lo")])
# the sleep bench once at -40 C as well (design review DL9): BENCH@KEY=VALUE runs the bench with
# `--at KEY=VALUE` in place of its rows' own conditions
COLD_SLEEP = [("sleep@temp=-40", "ss_cold")]

# signoff's row line: "met on the schematic: ..." while a listed block has no layout, "met: ..." when
# every block is drawn; a row run at conditions names them after the corner ("at tt temp=85")
ROW_RE = re.compile(r"^row (?P<row>[\w.-]+), (?P<verdict>met|missed)(?: on the (?P<src>[\w ]+?))?: "
                    r"(?P<value>\S+) ?(?P<unit>[^(]*?) \((?P<limit>[^)]*)\) at (?P<corner>\S+)(?P<cond>(?: \S+=\S+)*)\s*$")


def plan():
    """The default (bench, corner) list."""
    runs = [(b, c) for c in MAIN_CORNERS for b in ALL_BENCHES]
    runs += [(b, c) for c in SKEW_CORNERS for b in SKEW_BENCHES]
    return runs + list(WHOLE) + SUPPLY_PAIRS + COLD_SLEEP


def command(bench, corner):
    name, _, at = bench.partition("@")
    return (["signoff", "sim", BENCH_CONFIG.get(name, CONFIG), name, "--corner", corner, "--samples", "0", "-j", "1",
             "--out", f"build/crossings/{name}.{corner}" + (f".{at.replace('=', '')}" if at else "")]
            + (["--at", at] if at else []))


def parse(text, bench, corner, returncode):
    """Rows of one run's output: a list of dicts (row, verdict, value, unit, limit, source).

    A row line that does not read as met or missed (e.g. 'not measured') is kept as 'not run'
    with its own words.  A run that printed no row for its corner, or that failed (non-zero exit)
    with no missed row to explain it, gives one 'not run' entry with the output's last line."""
    rows = []
    for line in text.splitlines():
        line = line.strip()
        m = ROW_RE.match(line)
        if m and m.group("corner") == corner:
            rows.append({"row": m.group("row"), "verdict": m.group("verdict"),
                         "value": m.group("value"), "unit": m.group("unit").strip(),
                         "limit": m.group("limit"), "source": m.group("src") or "extracted",
                         "cond": m.group("cond").strip()})
        elif not m and line.startswith("row ") and "," in line:
            name, _, rest = line[4:].partition(",")
            rows.append({"row": name, "verdict": "not run", "value": "-", "unit": "",
                         "limit": "-", "source": "-", "reason": rest.strip()[:160]})
    missed = any(r["verdict"] == "missed" for r in rows)
    if not rows or (returncode != 0 and not missed):
        last = [ln for ln in text.splitlines() if ln.strip()]
        reason = last[-1] if last else "no output"
        if returncode != 0:
            reason = f"exit {returncode}: {reason}"
        return [{"row": "-", "verdict": "not run", "value": "-", "unit": "", "limit": "-",
                 "source": "-", "reason": reason}]
    return rows


def run_one(bench, corner):
    cmd = command(bench, corner)
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    log = ROOT / "build" / "crossings" / f"{bench.replace('@', '.').replace('=', '')}.{corner}.log"      # what signoff printed, kept
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(p.stdout + p.stderr)
    return bench, corner, cmd, parse(p.stdout + p.stderr, bench, corner, p.returncode)


def commit():
    p = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return p.stdout.strip() or "(no git)"


def dirty():
    p = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    return bool(p.stdout.strip())


def table(results):
    lines = ["<!-- GENERATED by leifilt/docs/crossings.py (make crossings); do not edit by hand. -->",
             "# Corner crossings",
             "",
             "Each block's shortest bench at the crossings that the specification's ranges allow, beyond",
             "the three locked corners (no mismatch samples; every drawn leaf from its extraction).  Corners",
             "are defined in crossings/crossings.toml (and crossings/lf_lvlshift.toml for the drawn shifter's",
             "own bench); the rows and their limits are the project's own (signoff/leifilt.toml,",
             "signoff/lf_lvlshift.toml and their locked limits), judged by signoff.  The corners *_x_hi",
             "and *_x_lo are design review LD3's supply pairs (VDDL 1.08 V with VDD 3.6 V, 1.32 V with",
             "3.0 V); the sleep bench runs at 85 C at every corner, and once at -40 C (sleep@temp=-40:",
             "`--at temp=-40`).  Command for each line:",
             "`signoff sim CONFIG BENCH --corner CORNER --samples 0 -j 1`.",
             f"Run: `make crossings` on commit {commit()}" + (" with uncommitted changes" if dirty() else "") + ".",
             "",
             "| bench | corner | row | figure | limit | verdict |",
             "|---|---|---|---|---|---|"]
    for bench, corner, _cmd, rows in results:
        for r in rows:
            verdict = r["verdict"] if r["verdict"] != "not run" else f"not run ({r['reason']})"
            fig = f"{r['value']} {r['unit']}".strip()
            where = f"{corner} {r['cond']}" if r.get("cond") else corner
            lines.append(f"| {bench} | {where} | {r['row']} | {fig} | {r['limit']} | {verdict} |")
    missed = sum(1 for *_x, rows in results for r in rows if r["verdict"] != "met")
    lines += ["", f"Lines not met (missed or not run): {missed}."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--only", nargs="*", default=None,
                    help="BENCH:CORNER pairs in place of the default plan (e.g. dcerr:ss_hot_hi)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", default=str(OUT_MD))
    a = ap.parse_args(argv)
    runs = plan() if a.only is None else [tuple(s.split(":", 1)) for s in a.only]
    if any(len(r) != 2 or not all(r) for r in runs):
        ap.error("--only takes BENCH:CORNER")
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        results = list(ex.map(lambda r: run_one(*r), runs))
    for bench, corner, cmd, rows in results:
        for r in rows:
            print(f"{bench:8s} {corner:12s} {r['row']:14s} {r['value']} {r['unit']} {r['verdict']}")
    Path(a.out).write_text(table(results))
    bad = sum(1 for *_x, rows in results for r in rows if r["verdict"] == "not run")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
