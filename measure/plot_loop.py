import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.rawfile import read_raw, signal
from measure.spectrum import crossings


def lo_frequency(t, diff, cycles=16):
    edges = crossings(t, diff, 0.0)
    return edges[cycles:], cycles / (edges[cycles:] - edges[:-cycles])


def main(run_folder, out_folder):
    runs = sorted(Path(run_folder).rglob("loop.raw"))
    if not runs:
        raise SystemExit(f"no loop.raw under {run_folder}")
    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)

    fig_vlo, ax_vlo = plt.subplots(figsize=(6.4, 3.2))
    fig_lo, ax_lo = plt.subplots(figsize=(6.4, 3.2))
    for raw in runs:
        waves = read_raw(raw)
        t = signal(waves, "time") * 1e9
        label = raw.parent.name
        ax_vlo.plot(t, signal(waves, "vlo"), lw=0.6, label=label)
        stamps, freq = lo_frequency(t * 1e-9, signal(waves, "lo_p") - signal(waves, "lo_n"))
        ax_lo.plot(stamps * 1e9, freq / 1e9, lw=0.8, label=label)

    for low, high in [(0.33, 0.41)]:
        ax_vlo.axhline(low, color="k", lw=0.5, ls="--")
        ax_vlo.axhline(high, color="k", lw=0.5, ls="--")
    ax_vlo.set_xlabel("time (ns)")
    ax_vlo.set_ylabel("vlo (V)")
    ax_vlo.set_ylim(0, 0.5)
    ax_vlo.legend(fontsize=7)
    ax_lo.set_xlabel("time (ns)")
    ax_lo.set_ylabel("LO, 16-cycle average (GHz)")
    ax_lo.legend(fontsize=7)
    for fig, name in [(fig_vlo, "loop_vlo.png"), (fig_lo, "loop_lo.png")]:
        fig.tight_layout()
        fig.savefig(out / name, dpi=110)
    print(f"plots of {len(runs)} runs written to {out}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
