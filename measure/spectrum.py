import numpy as np
from scipy.signal import hilbert
from scipy.signal.windows import blackmanharris

from .worst import worst

LOBE_BINS = 4   # half width of the Blackman-Harris main lobe


def resample(t, x, step=None):
    """Uniform samples of x(t) by linear interpolation; step defaults to the median simulator step."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.size != x.size or t.size < 16:
        raise ValueError("need at least 16 matching time and value points")
    if step is None:
        step = float(np.median(np.diff(t)))
    if not step > 0:
        raise ValueError("time step must be positive")
    grid = np.arange(t[0], t[-1], step)
    return grid, np.interp(grid, t, x)


def crossings(t, x, level=0.0, rising=True):
    """Interpolated times at which x crosses level in the given direction."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float) - level
    if rising:
        index = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    else:
        index = np.nonzero((x[:-1] > 0) & (x[1:] <= 0))[0]
    fraction = x[index] / (x[index] - x[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def mean_frequency(t, x, level):
    edges = crossings(t, x, level)
    if edges.size < 3:
        raise ValueError(f"only {edges.size} rising edges through {level}")
    return (edges.size - 1) / (edges[-1] - edges[0])


class Spectrum:
    """Windowed power spectrum of a uniformly sampled record."""

    def __init__(self, step, x):
        x = np.asarray(x, dtype=float)
        x = x - x.mean()
        window = blackmanharris(x.size, sym=False)
        self.power = np.abs(np.fft.rfft(x * window)) ** 2
        self.bin_hz = 1.0 / (x.size * step)

    def peak(self, low_hz, high_hz):
        first = int(np.ceil(low_hz / self.bin_hz))
        last = int(np.floor(high_hz / self.bin_hz))
        if last - first < 2 * LOBE_BINS:
            raise ValueError("search band narrower than the window's main lobe")
        index = first + int(np.argmax(self.power[first:last + 1]))
        return index * self.bin_hz

    def band_power(self, freq_hz):
        centre = int(round(freq_hz / self.bin_hz))
        first, last = centre - LOBE_BINS, centre + LOBE_BINS
        if first < 1 or last >= self.power.size:
            raise ValueError(f"{freq_hz / 1e9:.3f} GHz lies outside the spectrum")
        return float(self.power[first:last + 1].sum())


def sideband_dbc(t, x, offset_hz, carrier_hz=None, step=None):
    """Larger of the two sidebands at carrier plus and minus offset, in dBc, and the carrier."""
    grid, samples = resample(t, x, step)
    spectrum = Spectrum(grid[1] - grid[0], samples)
    if carrier_hz is None:
        carrier_hz = spectrum.peak(0.5e9, 6e9)
    carrier = spectrum.band_power(carrier_hz)
    levels = {
        "lower": spectrum.band_power(carrier_hz - offset_hz) / carrier,
        "upper": spectrum.band_power(carrier_hz + offset_hz) / carrier,
    }
    side, ratio = worst(levels, "max")
    return 10 * np.log10(max(ratio, 1e-30)), carrier_hz


def phase_only(t, x, carrier_hz, step=None):
    """Constant-envelope copy of a carrier, which keeps its phase modulation alone."""
    grid, samples = resample(t, x, step)
    spectrum = np.fft.rfft(samples - samples.mean())
    freqs = np.fft.rfftfreq(samples.size, grid[1] - grid[0])
    spectrum[(freqs < 0.5 * carrier_hz) | (freqs > 1.5 * carrier_hz)] = 0
    analytic = hilbert(np.fft.irfft(spectrum, samples.size))
    return grid, np.cos(np.unwrap(np.angle(analytic)))
