"""Plot VOUT (and N3) from a func bench record, from its first clock edge on (after power-up):
python3 -m leifilt.docs.plot_vout RECORD.txt OUT.png"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from leifilt.design import ladder
from leifilt.measure import waves



def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    rec = waves.read_wrdata(sys.argv[1], ["v(vout)", "v(xdut.xch.n3)", "t0v"])
    t0 = waves.deck_t0(rec)       # the first CK rising edge (RUN rises); before it the bench powers up
    run = rec["time"] >= t0
    t = rec["time"][run] * 1e3
    step = (t0 + ladder.FRAME * ladder.T_CLK) * 1e3
    fig, ax = plt.subplots(figsize=(7, 3.6), dpi=100)
    ax.plot(t, rec["v(vout)"][run], lw=0.8, label="VOUT")
    ax.plot(t, rec["v(xdut.xch.n3)"][run], lw=0.8, ls="--", label="N3 (held node 3)")
    ax.set_xlabel("time (ms)")
    ax.set_ylabel("V")
    ax.axvline(step, color="grey", lw=0.6)
    ax.set_title(f"leifilt func bench at tt: duty 25 % -> 50 % at {step:.3f} ms (extracted core)", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(sys.argv[2])
    print(f"wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
