import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    __package__ = "measure"

from measure.loop_post import WAKE_SPAN, WINDOW, code_trace
from measure.rawfile import read_raw, signal
from measure.spectrum import crossings
from measure.wakeup import wake_time


def measure(waves):
    t = signal(waves, "time")
    diff = signal(waves, "lo_p") - signal(waves, "lo_n")
    vlo = signal(waves, "vlo")
    vdd = float(np.median(signal(waves, "vdd_core")))
    en = signal(waves, "en")

    rises = crossings(t, en, 0.5 * vdd)
    falls = crossings(t, en, 0.5 * vdd, rising=False)
    if rises.size != 2 or falls.size != 1:
        raise ValueError(f"expected en to rise twice and fall once, found {rises.size} and {falls.size}")
    t_wake2 = rises[1]
    if t[-1] < t_wake2 + WAKE_SPAN - 1e-12:
        raise ValueError(f"run ends at {t[-1] * 1e9:.1f} ns, before the end of the second wake's span")

    figures = {}
    wake, _ = wake_time(t, vlo, diff, t_wake2, t_wake2 + WAKE_SPAN, WINDOW)
    figures["t_rewake_ns"] = WAKE_SPAN * 1e9 if wake is None else wake * 1e9
    figures["rewake_settled"] = 0 if wake is None else 1
    figures["drain_peak_v"] = float(max(signal(waves, "lo_p").max(), signal(waves, "lo_n").max()))
    figures["vlo_at_rewake_v"] = float(np.interp(t_wake2, t, vlo))
    figures["start_code"] = int(code_trace(waves, t, np.array([t_wake2 + 1e-9]), vdd)[0])
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    name = sys.argv[1] if len(sys.argv) > 1 else "rewake.raw"
    for key, value in measure(read_raw(folder / name)).items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
