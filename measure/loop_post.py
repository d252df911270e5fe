import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    __package__ = "measure"

from measure.rawfile import read_raw, signal
from measure.spectrum import crossings, mean_frequency, phase_only, sideband_dbc
from measure.wakeup import late_kicks, status_times, wake_time

WAKE_SPAN = 215e-9
RECORD_SPAN = 150e-9
WINDOW = (0.33, 0.41)
CODE_NODES = [f"code{bit}" for bit in range(5)]


def cycle_peaks(t, diff):
    """Peak of |diff| in each LO cycle, between rising zero crossings."""
    edges = crossings(t, diff, 0.0)
    index = np.searchsorted(t, edges)
    return np.array([np.max(np.abs(diff[a:b])) for a, b in zip(index[:-1], index[1:]) if b > a])


def code_trace(waves, t, times, vdd):
    bits = [np.interp(times, t, signal(waves, node)) > 0.5 * vdd for node in CODE_NODES]
    return sum(bit.astype(int) << weight for weight, bit in enumerate(bits))


def measure(waves):
    t = signal(waves, "time")
    lo_p, lo_n = signal(waves, "lo_p"), signal(waves, "lo_n")
    diff = lo_p - lo_n
    vlo = signal(waves, "vlo")
    vdd = float(np.median(signal(waves, "vdd_core")))
    clk_sw = signal(waves, "xdut.clk_i")
    clk_cmp = signal(waves, "xdut.clk_cmp")

    enable = crossings(t, signal(waves, "en"), 0.5 * vdd)
    if enable.size != 1:
        raise ValueError(f"expected one rising edge of en, found {enable.size}")
    t_en = enable[0]
    wake_end = t_en + WAKE_SPAN
    record_end = wake_end + RECORD_SPAN
    if t[-1] < record_end - 1e-12:
        raise ValueError(f"run ends at {t[-1] * 1e9:.1f} ns, record needs {record_end * 1e9:.1f} ns")

    figures = {}

    # WAKE-UP
    wake, settled_hz = wake_time(t, vlo, diff, t_en, wake_end, WINDOW)
    figures["t_wake_ns"] = WAKE_SPAN * 1e9 if wake is None else wake * 1e9
    figures["wake_settled"] = 0 if wake is None else 1
    tail = (t >= wake_end - 25e-9) & (t <= wake_end)
    vlo_settled = float(np.mean(vlo[tail]))
    swing = np.abs(diff) >= 2 * vlo_settled
    started = (t >= t_en) & swing
    figures["t_osc_ns"] = (t[started][0] - t_en) * 1e9 if np.any(started) else WAKE_SPAN * 1e9
    figures["drain_peak_v"] = float(max(lo_p.max(), lo_n.max()))
    kick = signal(waves, "xdut.xstartup.kick")
    figures["late_kicks"] = late_kicks(t, kick, clk_sw, t_en, 0.5 * vdd)

    # SETTLED RECORD
    keep = (t >= wake_end) & (t <= record_end)
    tr, dr, vr = t[keep], diff[keep], vlo[keep]
    figures["vlo_min_v"] = float(vr.min())
    figures["vlo_max_v"] = float(vr.max())
    vlo_mean = float(np.trapezoid(vr, tr) / (tr[-1] - tr[0]))
    figures["vlo_mean_v"] = vlo_mean
    figures["vlo_ripple_mv"] = (vr.max() - vr.min()) * 1e3

    f_sw = mean_frequency(tr, clk_sw[keep], 0.5 * vdd)
    f_lo = mean_frequency(tr, dr, 0.0)
    figures["f_lo_ghz"] = f_lo / 1e9
    figures["f_sw_mhz"] = f_sw / 1e6

    spur_1, f0 = sideband_dbc(tr, dr, f_sw)
    spur_2, _ = sideband_dbc(tr, dr, 2 * f_sw, carrier_hz=f0)
    grid, phase = phase_only(tr, dr, f0)
    figures["spur_610_dbc"] = spur_1
    figures["spur_1220_dbc"] = spur_2
    figures["spur_610_pm_dbc"] = sideband_dbc(grid, phase, f_sw, carrier_hz=f0)[0]
    figures["spur_1220_pm_dbc"] = sideband_dbc(grid, phase, 2 * f_sw, carrier_hz=f0)[0]

    # Code between comparator edges, so that buffer skew is not counted as a change
    cmp_edges = crossings(tr, clk_cmp[keep], 0.5 * vdd)
    if cmp_edges.size < 10:
        raise ValueError(f"only {cmp_edges.size} comparator clock edges in the record")
    midpoints = 0.5 * (cmp_edges[:-1] + cmp_edges[1:])
    codes = code_trace(waves, t, np.concatenate([[wake_end], midpoints, [record_end]]), vdd)
    figures["code_changes"] = int(np.count_nonzero(np.diff(codes)))
    figures["settled_code"] = int(codes[0])
    figures["vlo_edge_offset_mv"] = (vlo_mean - float(np.mean(np.interp(cmp_edges, t, vlo)))) * 1e3

    peaks = cycle_peaks(tr, dr)
    lo_edges = crossings(tr, dr, 0.0).size
    sw_edges = crossings(tr, clk_sw[keep], 0.5 * vdd).size
    works = (
        peaks.size > 0
        and peaks.min() >= 2.5 * vlo_mean
        and abs(lo_edges - 4 * sw_edges) <= 4
        and WINDOW[0] <= vlo_mean <= WINDOW[1]
    )
    figures["swing_ratio"] = float(peaks.min() / vlo_mean) if peaks.size else 0.0
    figures["works"] = 1 if works else 0

    # STATUS OUTPUTS
    ready_time, ready_drops = status_times(t, signal(waves, "ready"), t_en, record_end, 0.5 * vdd)
    figures["t_ready_ns"] = (WAKE_SPAN + RECORD_SPAN) * 1e9 if ready_time is None else ready_time * 1e9
    figures["ready_drops"] = ready_drops
    alarm = signal(waves, "alarm")[keep] > 0.5 * vdd
    figures["alarm_ns"] = float(np.sum(np.diff(tr)[alarm[:-1]])) * 1e9
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    name = sys.argv[1] if len(sys.argv) > 1 else "loop.raw"
    figures = measure(read_raw(folder / name))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
