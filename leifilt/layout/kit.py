"""The kit's layers and a small drawer over klayout.db and the kit's PCells (library SG13_dev),
shared by the layout scripts under layout/.  Boxes, labels, PCells one at a time and via stacks:
no routing.

The scripts run in KLayout (`klayout -zz -r layout/BLOCK.py`) with KLAYOUT_PATH at the kit's
libs.tech/klayout (for the PCells) and KLAYOUT_PYTHONPATH at the project's root (for this package).
"""

import os
import sys

import pya

# ---- KIT LAYERS: GDS layer and datatype
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
     "NWell": (31, 0), "TGO": (44, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0),
     "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0),
     "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0), "EXTBlock": (111, 0)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
VIAS = ["V1", "V2", "V3", "V4", "TV1", "TV2"]
VIA_SIZE = [0.19, 0.19, 0.19, 0.19, 0.42, 0.9]
PAD = {"M1": 0.36, "M2": 0.4, "M3": 0.4, "M4": 0.4, "M5": 0.8, "TM1": 2.0, "TM2": 2.0}
LABEL_DT = 25                 # NAME layers: metal layer / 25 (with a pin box on datatype 2)


class Drawer:
    def __init__(self, name):
        self.ly = pya.Layout()
        self.ly.technology_name = "sg13g2"
        self.ly.dbu = 0.001
        self.name = name
        self.top = self.ly.create_cell(name)
        self.li = {k: self.ly.layer(*v) for k, v in L.items()}
        self.cache = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.li[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, metal, text, x, y):
        """A port: its name on the metal's text layer and a small pin box."""
        ln, _ = L[metal]
        self.top.shapes(self.ly.layer(ln, LABEL_DT)).insert(pya.DText(text, x, y))
        self.top.shapes(self.ly.layer(ln, 2)).insert(pya.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))

    def pcell(self, name, x, y, mirror=False, rot=0, **params):
        """One of the kit's PCells (parameters as strings, '2u'), its origin at (x, y)."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            c = self.ly.create_cell(name, "SG13_dev", params)
            if c is None:
                sys.exit(f"{self.name}: no PCell {name} in SG13_dev (KLAYOUT_PATH not set to the kit?)")
            self.cache[key] = c
        t = pya.DTrans(rot, mirror, x, y)
        self.top.insert(pya.DCellInstArray(self.cache[key].cell_index(), t))
        return self.cache[key]

    def stack(self, x, y, lo, hi, pads=True):
        """Vias from metal lo to metal hi centred at (x, y), with a pad on every metal between."""
        a, b = METALS.index(lo), METALS.index(hi)
        for k in range(a, b):
            s = VIA_SIZE[k] / 2
            self.box(VIAS[k], x - s, y - s, x + s, y + s)
        for k in range(a, b + 1):
            if pads or k in (a, b):
                p = PAD[METALS[k]] / 2
                self.box(METALS[k], x - p, y - p, x + p, y + p)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.ly.write(path)


def write_block(name, draw, out=None):
    """Draw one block's top cell with draw(d) and write it to out (default build/gds/NAME.gds)."""
    d = Drawer(name)
    draw(d)
    path = out or os.path.join("build", "gds", f"{name}.gds")
    d.write(path)
    print(f"{name}.py: wrote {path}")
