import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    __package__ = "measure"

from measure.loop_post import WINDOW, code_trace
from measure.rawfile import read_raw, signal
from measure.spectrum import crossings, mean_frequency

SETTLE_SPAN = 25e-9
MIN_AFTER = 90e-9


def measure(waves):
    t = signal(waves, "time")
    vlo = signal(waves, "vlo")
    vdd = float(np.median(signal(waves, "vdd_core")))
    diff = signal(waves, "lo_p") - signal(waves, "lo_n")
    moves = crossings(t, signal(waves, "band4"), 0.5 * vdd, rising=True)
    moves = np.concatenate([moves, crossings(t, signal(waves, "band4"), 0.5 * vdd, rising=False)])
    if moves.size != 1:
        raise ValueError(f"expected one move of band4, found {moves.size}")
    t_step = moves[0]
    if t[-1] - t_step < MIN_AFTER:
        raise ValueError(f"the record ends {(t[-1] - t_step) * 1e9:.1f} ns after the band move")
    after = t >= t_step
    tail = t >= t[-1] - SETTLE_SPAN
    before = (t >= t_step - SETTLE_SPAN) & (t < t_step)

    figures = {
        "vlo_min_after_v": float(vlo[after].min()),
        "vlo_max_after_v": float(vlo[after].max()),
        "drain_peak_after_v": float(max(signal(waves, "lo_p")[after].max(), signal(waves, "lo_n")[after].max())),
        "f_before_ghz": mean_frequency(t[before], diff[before], 0.0) / 1e9,
        "f_after_ghz": mean_frequency(t[tail], diff[tail], 0.0) / 1e9,
        "code_before": int(code_trace(waves, t, np.array([t_step - 1e-9]), vdd)[0]),
        "code_after": int(code_trace(waves, t, np.array([t[-1]]), vdd)[0]),
    }
    out = after & ((vlo < WINDOW[0]) | (vlo > WINDOW[1]))
    figures["outside_window_ns"] = float((t[out][-1] - t_step) * 1e9) if np.any(out) else 0.0
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for key, value in measure(read_raw(folder / "band_step.raw")).items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
