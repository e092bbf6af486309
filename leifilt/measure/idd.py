"""The idd bench: active supply current, VDD and VDDL together, at 50 % duty, in two runs.

benches/idd_vdd.sp holds lf_analog with the sequencer's gate netlist in Icarus (d_cosim): VDD and
the analog part's VDDL current over one frame.  benches/idd_seq.sp holds the sequencer alone on
its cell transistors: its VDDL current over a few running periods (the transistor sequencer costs
about 8 s of CPU a clock period, six times the analog part).  Each run must show RUN high through
its window, or the sequencer did not start and the current is not the active one.

Prints idd_vdd_ua, idd_vddl_analog_ua, idd_vddl_seq_ua, idd_vddl_ua and idd_ua (the row's).
"""

import os
import pathlib
import re

from leifilt import ROOT
from leifilt.measure.ngspice import place_deck, run_ngspice, spiceinit

DECKS = {"idd_vdd.sp": ("idd_vdd_ua", "idd_vddl_analog_ua"), "idd_seq.sp": ("idd_vddl_seq_ua",)}


def figures(log, names):
    """{name: value} of the `name = number` lines of a run's output; each name exactly once."""
    out = {}
    for name in (*names, "run_low_v"):
        found = re.findall(rf"^{name} = (\S+)$", log, flags=re.M)
        if len(found) != 1:
            raise ValueError(f"{name}: {len(found)} lines in the run's output, expected one")
        out[name] = float(found[0])
    return out


def total(runs, vddl):
    """The bench's figures from each run's {name: value}; fails where RUN was not high."""
    for deck, f in runs.items():
        if not f["run_low_v"] > 0.5 * vddl:
            raise ValueError(f"{deck}: RUN fell to {f['run_low_v']:.3f} V in the window: the sequencer is not running")
    a, s = runs["idd_vdd.sp"], runs["idd_seq.sp"]
    vddl_ua = a["idd_vddl_analog_ua"] + s["idd_vddl_seq_ua"]
    return {"idd_vdd_ua": a["idd_vdd_ua"], "idd_vddl_analog_ua": a["idd_vddl_analog_ua"],
            "idd_vddl_seq_ua": s["idd_vddl_seq_ua"], "idd_vddl_ua": vddl_ua, "idd_ua": a["idd_vdd_ua"] + vddl_ua}


def main():
    env = os.environ
    run = pathlib.Path(env["SIGNOFF_DIR"])
    (run / ".spiceinit").write_text(spiceinit(env.get("PDK_ROOT", "")))
    runs = {}
    for deck, names in DECKS.items():
        log = run_ngspice(run, deck, place_deck(ROOT / "benches" / deck, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], run))
        runs[deck] = figures(log, names)
    for name, value in total(runs, float(env["SIGNOFF_VDDL"])).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
