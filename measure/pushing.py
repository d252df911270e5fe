import numpy as np

from .spectrum import crossings

AVERAGE_CYCLES = 8


def pushing_dynamics(t, diff, t_step, v_low, v_high, t_settled=(40e-9, 58e-9), span_end=215e-9):
    """Static and fast pushing, and the settling time between them, from a vlo step at t_step.

    Returns (static Hz/V, fast Hz/V, time constant s). After the step the frequency moves at once
    by the fast pushing and then settles exponentially to the static pushing. Each LO average is
    placed at the middle of its cycles, and the exponential is fitted where its distance to the
    final level is over a fifth of its largest.
    """
    edges = crossings(np.asarray(t, dtype=float), np.asarray(diff, dtype=float), 0.0)
    if edges.size <= AVERAGE_CYCLES or edges[-1] < span_end - 1e-9:
        raise ValueError("LO record too short for the pushing step")
    middles = 0.5 * (edges[AVERAGE_CYCLES:] + edges[:-AVERAGE_CYCLES])
    starts = edges[:-AVERAGE_CYCLES]
    frequency = AVERAGE_CYCLES / (edges[AVERAGE_CYCLES:] - edges[:-AVERAGE_CYCLES])

    def mean_between(start, stop):
        inside = (middles >= start) & (middles <= stop)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"no LO average between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
        return float(np.mean(frequency[inside]))

    before = mean_between(*t_settled)
    final = mean_between(span_end - 25e-9, span_end)
    step = v_high - v_low
    static = (final - before) / step

    after = starts >= t_step
    excess = frequency[after] - final
    largest = np.max(np.abs(excess))
    if largest < 1e6:
        return static, static, 1e-9
    fitted = np.abs(excess) > 0.2 * largest
    fitted &= np.cumprod(fitted).astype(bool)
    if np.count_nonzero(fitted) < 3:
        raise ValueError("too few LO averages to fit the settling after the pushing step")
    slope, intercept = np.polyfit(middles[after][fitted] - t_step, np.log(np.abs(excess[fitted])), 1)
    if slope >= 0:
        raise ValueError("the LO does not settle after the pushing step")
    jump = np.sign(excess[0]) * np.exp(intercept)
    return static, static + jump / step, float(-1.0 / slope)
