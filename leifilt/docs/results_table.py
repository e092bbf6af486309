"""Write the results tables of README.md and doc/design_review.rst from signoff's spec/values.csv.

    python3 -m leifilt.docs.results_table RUN_LABEL VALUES.csv [VALUES.csv ...]

Each values.csv is one that `signoff run` or `signoff sim` left in its build folder (row, where,
value, unit, netlist).  For each row, in the order met: its limit (from the configurations in
signoff/), the nominal figure at each of the three corners (a row judged at 85 C shows that run),
the worst of its mismatch samples where it has some (at each corner, where the row has no nominal
run there, and over all), and the netlist signoff named.  The table
replaces the text between the markers `results:begin` and `results:end` in both files; RUN_LABEL
names the run (command, commit) in the table's caption.
"""

import csv
import re
import sys
import tomllib

from leifilt import ROOT

CORNERS = ["tt", "ss_cold", "ff_hot"]
TARGETS = [(ROOT / "README.md", "<!-- results:begin -->", "<!-- results:end -->", "md"),
           (ROOT / "doc" / "design_review.rst", ".. results:begin", ".. results:end", "rst")]


def config_of(path):
    """The configuration a file belongs to: NAME for signoff/NAME.toml and signoff/NAME.limits.toml."""
    return path.name.split(".")[0]


def limits():
    """{row: (min, max, unit, about, (configuration, bench))} from every file in signoff/."""
    out = {}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            out[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""), spec.get("about", ""),
                                 (config_of(path), spec["figure"].split(".")[0]))
    return out


# command benches that simulate no drawn leaf: what each runs
COMMAND_SOURCES = {
    "seq": "sequencer RTL around the model",
    "seq_reset": "sequencer gate netlist",
    "flow": "routed sequencer",
}
LEAVES = ("lf_core", "lf_bias", "lf_ota", "lf_clkgen", "lf_lvlshift", "lf_pwmdrv")
UNDRAWN = ("lf_tgate", "lf_tgiso", "lf_seq")       # drawn inside lf_core, or routed with the macro
INST_RE = re.compile(r"^\s*x\S*\s.*\s(\w+)\s*$", re.I)


def subckts():
    """{cell: [cells it instantiates]} of the hand-written levels above the leaves (ip/lf_analog.spice,
    ip/leifilt.spice); a leaf's own devices are not followed."""
    out, cur = {}, None
    for name in ("lf_analog", "leifilt"):
        for line in (ROOT / "ip" / f"{name}.spice").read_text().splitlines():
            if line.lower().startswith(".subckt"):
                cur = line.split()[1]
                out[cur] = []
            elif line.lower().startswith(".ends"):
                cur = None
            elif cur and (m := INST_RE.match(line)):
                out[cur].append(m.group(1))
    return out


def cells_of(names, levels):
    """The leaf cells under the instantiated names, through the levels above them."""
    seen = set()
    todo = list(names)
    while todo:
        c = todo.pop()
        if c in seen:
            continue
        seen.add(c)
        todo += levels.get(c, [])
    return seen - set(levels)


def drawn(conf):
    """The cells a configuration simulates from their drawing."""
    lib = conf.get("library", {})
    out = {c for c in lib.get("cells", []) if lib.get("layout")}
    for cell in conf.get("cell", []):
        if cell.get("layout"):
            out.add(cell["name"])
        elif cell.get("layout") == "":
            out.discard(cell["name"])
    return out


def source_text(cells, ext, command=False):
    """Words for the source column: which leaves are extracted, which are schematics."""
    leaves = [c for c in LEAVES if c in cells]
    done = [c for c in leaves if c in ext]
    inside = ("lf_tgate", "lf_tgiso") if "lf_core" in done else ()     # drawn in the extracted core
    rest = [c for c in leaves if c not in ext] + [c for c in UNDRAWN if c in cells and c not in inside]
    words = "schematic" if not done else ("extracted (all six leaves)" if len(done) == len(LEAVES)
                                            else "extracted " + ", ".join(done))
    if done and rest:
        words += "; " + ", ".join(rest) + " as schematic"
    return ("model, from " + words) if command else words


def sources():
    """{(configuration, bench): source} from the configurations: the drawn leaves a bench holds (its deck's instances
    through lf_analog and leifilt, or a command bench's cells) are extracted, the rest schematics."""
    out = {}
    levels = subckts()
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        conf = tomllib.loads(path.read_text())
        ext = drawn(conf)
        for bench in conf.get("bench", []):
            name = bench["name"]
            if name in COMMAND_SOURCES:
                out[(config_of(path), name)] = COMMAND_SOURCES[name]
                continue
            if "deck" in bench:
                insts = [m.group(1) for line in (ROOT / bench["deck"]).read_text().splitlines()
                         if (m := INST_RE.match(line))]
            else:
                cell = bench.get("cell", [])
                insts = [cell] if isinstance(cell, str) else list(cell)
            out[(config_of(path), name)] = source_text(cells_of(insts, levels), ext, command=name == "model")
    return out


def limit_text(lo, hi):
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    if lo is not None:
        return f">= {lo:g}"
    if hi is not None:
        return f"<= {hi:g}"
    raise ValueError("a row with no bound")


def read(paths):
    """{row: {'nominal': {corner: value}, 'samples': [values], 'unit', 'netlist'}} in order met."""
    rows = {}
    for path in paths:
        with open(path, newline="") as f:
            reader = csv.DictReader(f)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise ValueError(f"{path}: not a signoff values.csv (header {reader.fieldnames})")
            for rec in reader:
                value = float(rec["value"])
                entry = rows.setdefault(rec["row"], {"nominal": {}, "samples": [], "by_corner": {},
                                                     "unit": rec["unit"], "netlist": set()})
                entry["netlist"].add(rec["netlist"])
                corner = re.split(r"[\s/]", rec["where"].strip())[0]
                if re.search(r"(sample|seed|\bs\d+\b|/)", rec["where"]):
                    entry["samples"].append(value)
                    entry["by_corner"].setdefault(corner, []).append(value)
                else:
                    entry["nominal"][corner] = value
    if not rows:
        raise ValueError("no rows read")
    return rows


def table(rows, lims, srcs=None):
    head = ["row", "limit", "unit", *CORNERS, "worst sample", "source"]
    body = []
    srcs = srcs or {}
    for name, e in rows.items():
        lo, hi, unit, _, bench = lims.get(name, (None, None, e["unit"], "", None))
        worst = ""
        centre = ((lo if lo is not None else hi) + (hi if hi is not None else lo)) / 2 if (lo, hi) != (None, None) else 0.0

        def worst_of(values):
            return max(values, key=lambda v: abs(v - centre))

        if e["samples"]:
            worst = f"{worst_of(e['samples']):g} (of {len(e['samples'])})"
        cells = []
        for c in CORNERS:
            if c in e["nominal"]:
                cells.append(f"{e['nominal'][c]:g}")
            elif c in e["by_corner"]:
                cells.append(f"{worst_of(e['by_corner'][c]):g} (worst of {len(e['by_corner'][c])})")
            else:
                cells.append("-")
        body.append([name, limit_text(lo, hi), unit or e["unit"], *cells, worst, srcs.get(bench, "schematic")])
    return head, body


def render(head, body, style, label):
    if style == "md":
        lines = [f"Run: {label}", "", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        lines += ["| " + " | ".join(r) + " |" for r in body]
    else:
        lines = [f".. csv-table:: Results, {label}", "   :header: " + ", ".join(f'"{h}"' for h in head), ""]
        lines += ["   " + ", ".join(f'"{c}"' for c in r) for r in body]
    return "\n".join(lines)


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    label, paths = sys.argv[1], sys.argv[2:]
    head, body = table(read(paths), limits(), sources())
    for path, begin, end, style in TARGETS:
        text = path.read_text()
        if begin not in text or end not in text:
            sys.exit(f"{path}: no markers {begin} / {end}")
        a, b = text.index(begin) + len(begin), text.index(end)
        path.write_text(text[:a] + "\n" + "(GENERATED by leifilt/docs/results_table.py from signoff's values.csv; do not edit.)\n\n"
                        + render(head, body, style, label) + "\n\n" + text[b:])
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
