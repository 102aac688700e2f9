"""Datasheet plots from bench waveforms.

    python3 -m popra.plots chain CHAIN.txt OUT.png

chain: VSTOR, SWON (the monitor's close command) and PGOOD against time after the release, with the
switch's closed intervals shaded as popra/measure.py reads them.
"""
import sys

import numpy as np

from popra import measure


def chain_plot(path, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    w = measure.plain(measure.read_wrdata(path, ["vstor", "swon", "vload", "pgood", "irect"]))
    figs = measure.chain_figures(w)
    t = (w["time"] - w["time"][0]) * 1e6
    state = measure.switch_states(w["vstor"], w["swon"], w["vload"])
    fig, ax = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[2, 1])
    ax[0].plot(t, w["vstor"], label="VSTOR")
    ax[0].plot(t, w["vload"], label="VLOAD", lw=0.8)
    ax[0].fill_between(t, 0, 1, where=state, transform=ax[0].get_xaxis_transform(),
                       color="0.85", label="switch closed")
    ax[0].set_ylabel("V")
    ax[0].set_ylim(0.8, 1.4)
    ax[0].legend(loc="lower right", fontsize=8)
    ax[0].set_title(f"POPRA chain after release: {figs['cycles']:.0f} cycle(s), "
                    f"qback {figs['qback_pc']:.3g} pC", fontsize=10)
    ax[1].plot(t, w["swon"], label="SWON")
    ax[1].plot(t, w["pgood"], label="PGOOD", ls="--")
    ax[1].set_ylabel("V")
    ax[1].set_xlabel("time after release (us)")
    ax[1].legend(loc="lower right", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")


def main(argv):
    if len(argv) != 4 or argv[1] != "chain":
        print("usage: python3 -m popra.plots chain CHAIN.txt OUT.png", file=sys.stderr)
        return 2
    try:
        chain_plot(argv[2], argv[3])
    except measure.MeasureError as e:
        print(f"plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
