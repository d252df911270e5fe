import numpy as np

from .spectrum import crossings

AVERAGE_CYCLES = 16   # four switching periods of LO/4


def wake_time(t, vlo, lo, t_enable, t_end, window=(0.33, 0.41), tolerance_hz=5e6, settle_span=25e-9,
              ripple=None):
    """Time from enable until vlo stays in the window and the averaged LO stays near settled.

    Returns (wake_time, settled_frequency). wake_time is None when the record ends unsettled.
    A model's vlo is its mean, and its ripple (peak to peak) is given apart.
    """
    t = np.asarray(t, dtype=float)
    vlo = np.asarray(vlo, dtype=float)
    lo = np.asarray(lo, dtype=float)
    ripple = np.zeros_like(vlo) if ripple is None else np.asarray(ripple, dtype=float)
    if t[-1] < t_end:
        raise ValueError(f"record ends at {t[-1] * 1e9:.1f} ns, before {t_end * 1e9:.1f} ns")
    inside = (t >= t_enable) & (t <= t_end)
    t, vlo, lo, ripple = t[inside], vlo[inside], lo[inside], ripple[inside]

    edges = crossings(t, lo, 0.0)
    tail = edges[edges >= t_end - settle_span]
    if tail.size < 3:
        raise ValueError("LO has fewer than three cycles in the settled span")
    settled = (tail.size - 1) / (tail[-1] - tail[0])

    # Frequency averaged over the last AVERAGE_CYCLES cycles, stamped at the window's end
    if edges.size <= AVERAGE_CYCLES:
        return None, settled
    stamps = edges[AVERAGE_CYCLES:]
    averaged = AVERAGE_CYCLES / (edges[AVERAGE_CYCLES:] - edges[:-AVERAGE_CYCLES])

    bad_times = [stamps[0]]
    off = np.abs(averaged - settled) > tolerance_hz
    if np.any(off):
        bad_times.append(stamps[off][-1])
    out = (vlo - 0.5 * ripple < window[0]) | (vlo + 0.5 * ripple > window[1])
    if np.any(out):
        bad_times.append(t[out][-1])

    last_bad = max(bad_times)
    if last_bad >= t_end - 0.5 * settle_span:
        return None, settled
    return last_bad - t_enable, settled


def late_kicks(t, kick, clock, t_enable, level):
    """Number of kick pulses that start after the first clock edge that follows enable."""
    t = np.asarray(t, dtype=float)
    edges = crossings(t, clock, level)
    edges = edges[edges > t_enable]
    if edges.size == 0:
        raise ValueError("the clock never rises after enable")
    starts = crossings(t, kick, level)
    return int(np.count_nonzero(starts > edges[0]))


def status_times(t, status, t_enable, t_end, level):
    """Time from enable to the first rise of a status output, and its falls after that.

    The time is None when the output never rises before t_end.
    """
    t = np.asarray(t, dtype=float)
    status = np.asarray(status, dtype=float)
    rises = crossings(t, status, level)
    rises = rises[(rises > t_enable) & (rises <= t_end)]
    if rises.size == 0:
        return None, 0
    falls = crossings(t, status, level, rising=False)
    falls = falls[(falls > rises[0]) & (falls <= t_end)]
    return rises[0] - t_enable, int(falls.size)
