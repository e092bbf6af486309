"""Running ngspice from a command bench: signoff's header and cell netlist put into a deck, the
.spiceinit of one thread with the kit's OSDI models, and a run that fails on an error in its log."""

import pathlib
import re
import subprocess

from leifilt import ROOT

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def place_deck(template, header, netlist, run_dir=None):
    """A deck's text with signoff's header and cell netlist in place of its two include lines, and
    the project's own includes (benches/..., ip/...) and $ROOT by their full path, since the deck runs
    in its run folder.  ngspice lowercases a d_cosim model's sim_args, so a file named there as
    $ROOT/... is linked into run_dir (needed then) under its own lowercase name and named ./NAME."""
    text = pathlib.Path(template).read_text()
    text = re.sub(r"^\.include ((?:benches|ip)/\S+)$", lambda m: f".include {ROOT / m.group(1)}", text, flags=re.M)

    def link(m):
        src = ROOT / m.group(1)
        if run_dir is None:
            raise ValueError(f"{template}: sim_args names {m.group(0)}: a run folder is needed to link it")
        if src.name != src.name.lower():
            raise ValueError(f"{template}: {src.name} has capitals, which ngspice would lowercase in sim_args")
        dst = pathlib.Path(run_dir) / src.name
        if dst.is_symlink() or dst.exists():
            dst.unlink()
        dst.symlink_to(src)
        return f'sim_args=["./{src.name}"]'

    text = re.sub(r'sim_args=\["\$ROOT/([^"]+)"\]', link, text)
    text = text.replace("$ROOT/", f"{ROOT}/")
    for key, value in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist)):
        if f".include {key}\n" not in text:
            raise ValueError(f"{template}: no '.include {key}' line")
        text = text.replace(f".include {key}\n", f".include {value}\n")
    return text


def spiceinit(pdk_root):
    """The .spiceinit of the bench's ngspice runs: one thread, the kit's OSDI models."""
    osdi = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise ValueError(f"no {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def run_ngspice(run_dir, deck_name, text):
    """Run one deck in run_dir (ngspice -b); fails on a non-zero exit or an error in its log."""
    run_dir = pathlib.Path(run_dir)
    deck = run_dir / deck_name
    deck.write_text(text)
    log = run_dir / (deck.stem + ".log")
    with open(log, "w") as fh:
        res = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=fh, stderr=subprocess.STDOUT)
    out = log.read_text()
    bad = [w for w in ("Error", "error:", "aborted", "Timestep too small", "no simulations run",
                       "Unable to open input file", "mismatched XSPICE/co-simulator") if w in out]
    if res.returncode != 0 or bad:
        raise RuntimeError(f"ngspice {deck.name} failed (exit {res.returncode}, {bad}); see {log}")
    return out
