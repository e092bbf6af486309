"""Drawn against schematic sizes, exactly (design review DL3): every MOS finger, rppd strip and MIM
unit of a drawn leaf's extraction against its schematic, by model, width and length.

    python3 -m leifilt.layout.sizes CELL [CELL ...]     (after `signoff extract signoff/leifilt.toml CELL ...`)

The schematic is ip/CELL.spice with the leaves it instantiates (ip/lf_tgate.spice, ip/lf_tgiso.spice)
expanded; a MOS of ng fingers counts as ng fingers of w/ng.  The extraction is
build/extracted/CELL.spice, one device a finger.  Drawn dummies, whose terminals (the bulk left out)
all sit on one net, are left out of the drawn side.  Sizes are compared to 0.1 nm.  Prints each
cell's differences and exits 1 if any cell has one; a file that is missing or a line that cannot be
read fails.
"""

import collections
import re
import sys

from leifilt import ROOT

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TERMINALS = {"sg13_hv_nmos": 3, "sg13_hv_pmos": 3, "sg13_lv_nmos": 3, "sg13_lv_pmos": 3, "rppd": 2, "rhigh": 2,
             "cap_cmim": 2}
SCHEMATIC_LEAVES = ("lf_tgate", "lf_tgiso")


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(f"not a size: {text!r}")
    unit = m.group(2).lower()
    if unit.startswith("meg"):
        return float(m.group(1)) * 1e6
    if unit[:1] not in SCALE:
        raise ValueError(f"not a size: {text!r}")
    return float(m.group(1)) * SCALE[unit[:1]]


def subckts(text, name="netlist"):
    """{subckt: [instance lines as token lists]} of a SPICE text (continuations joined)."""
    lines, out, cur = [], {}, None
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt":
            cur = tok[1]
            out[cur] = []
        elif head == ".ends":
            cur = None
        elif cur is not None and head[0] == "x":
            out[cur].append(tok)
    if not out:
        raise ValueError(f"{name}: no subcircuit")
    return out


def devices(subs, cell, drop_dummies=False):
    """Counter of (model, w_nm, l_nm) over the cell's devices, leaves expanded."""
    if cell not in subs:
        raise ValueError(f"no subcircuit {cell}")
    out = collections.Counter()
    for tok in subs[cell]:
        params = dict(t.split("=", 1) for t in tok if "=" in t)
        pos = [t for t in tok if "=" not in t]
        model = pos[-1]
        if model in subs:
            out += devices(subs, model, drop_dummies)
            continue
        if model not in TERMINALS:
            raise ValueError(f"{cell}: {tok[0]} is a {model}, not a device this check knows")
        nets = pos[1:1 + TERMINALS[model]]
        if drop_dummies and len(set(nets)) == 1:
            continue
        w, l = value(params["w"]), value(params["l"])
        ng = int(params.get("ng", "1")) if model.startswith("sg13_") else 1
        out[(model, round(w / ng * 1e10), round(l * 1e10))] += ng
    return out


def compare(cell):
    """(schematic-only, drawn-only) Counters for one drawn cell."""
    sch = {}
    for name in (cell, *SCHEMATIC_LEAVES):
        path = ROOT / "ip" / f"{name}.spice"
        if path.exists():
            sch.update(subckts(path.read_text(), str(path)))
    ext_path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not ext_path.exists():
        raise FileNotFoundError(f"{ext_path}: run `signoff extract signoff/leifilt.toml {cell}` first")
    ext = subckts(ext_path.read_text(), str(ext_path))
    top = cell if cell in ext else next(iter(ext))
    a, b = devices(sch, cell), devices(ext, top, drop_dummies=True)
    return a - b, b - a


def describe(counter):
    return ", ".join(f"{n} x {m} w={w / 10:g} nm l={l / 10:g} nm" for (m, w, l), n in sorted(counter.items())) or "none"


def main(argv=None):
    cells = (argv if argv is not None else sys.argv[1:])
    if not cells:
        sys.exit("usage: python3 -m leifilt.layout.sizes CELL [CELL ...]")
    bad = 0
    for cell in cells:
        only_sch, only_drawn = compare(cell)
        same = not only_sch and not only_drawn
        bad += not same
        print(f"{cell}: {'drawn and schematic sizes equal' if same else 'DIFFER'}; schematic only: "
              f"{describe(only_sch)}; drawn only: {describe(only_drawn)}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
