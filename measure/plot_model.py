import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.plot_loop import lo_frequency
from measure.rawfile import read_raw, signal

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]


def transistor_code(waves):
    vdd = max(float(np.max(signal(waves, f"code{bit}"))) for bit in range(5))
    return sum((signal(waves, f"code{bit}") > 0.5 * vdd).astype(int) << bit for bit in range(5))


def model_against_transistors(folder, out):
    model = np.loadtxt(folder / "model_trace.txt", skiprows=1)
    waves = read_raw(folder / "wake" / "wake.raw")
    t = signal(waves, "time") * 1e9
    fig, (ax_vlo, ax_code) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    ax_vlo.plot(t, signal(waves, "vlo"), lw=0.6, label="transistors")
    ax_vlo.plot(model[:, 0] * 1e9, model[:, 1], lw=1.0, label="model")
    for level in (0.33, 0.41):
        ax_vlo.axhline(level, color="k", lw=0.5, ls="--")
    ax_vlo.set_ylabel("vlo (V)")
    ax_vlo.set_ylim(0, 0.5)
    ax_vlo.legend(fontsize=7)
    ax_code.step(t, transistor_code(waves), lw=0.8, where="post", label="transistors")
    ax_code.step(model[:, 0] * 1e9, model[:, 3], lw=1.0, where="post", label="model")
    ax_code.set_ylabel("code")
    ax_code.set_xlabel("time (ns)")
    ax_code.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


def corners(folder, out_vlo, out_lo):
    fig_vlo, ax_vlo = plt.subplots(figsize=(6.4, 3.2))
    fig_lo, ax_lo = plt.subplots(figsize=(6.4, 3.2))
    for corner in CORNERS:
        waves = read_raw(folder / corner / "wake" / "wake.raw")
        t = signal(waves, "time")
        ax_vlo.plot(t * 1e9, signal(waves, "vlo"), lw=0.6, label=corner)
        stamps, frequency = lo_frequency(t, signal(waves, "lo_p") - signal(waves, "lo_n"))
        # Averages that still hold cycles from before the kick are left out
        running = stamps > stamps[np.argmax(frequency > 1.9e9)] + 16 / frequency.max()
        ax_lo.plot(stamps[running] * 1e9, frequency[running] / 1e9, lw=0.8, label=corner)
    for level in (0.33, 0.41):
        ax_vlo.axhline(level, color="k", lw=0.5, ls="--")
    ax_vlo.set_xlabel("time (ns)")
    ax_vlo.set_ylabel("vlo (V)")
    ax_vlo.set_ylim(0, 0.5)
    ax_vlo.legend(fontsize=7)
    ax_lo.set_xlabel("time (ns)")
    ax_lo.set_ylabel("LO, 16-cycle average (GHz)")
    ax_lo.set_xlim(0, 250)
    ax_lo.legend(fontsize=7)
    for fig, path in [(fig_vlo, out_vlo), (fig_lo, out_lo)]:
        fig.tight_layout()
        fig.savefig(path, dpi=110)


def main(run_folder, out_folder):
    runs = Path(run_folder)
    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    model_against_transistors(runs / "typical", out / "model_wake_typical.png")
    corners(runs, out / "wake_vlo.png", out / "wake_lo.png")
    print(f"plots written to {out}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
