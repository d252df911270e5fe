import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]
BAND_CODES = list(range(32))
POWER_CODES = [0, 8, 16, 24, 31]
BAND_EDGES_GHZ = (2.36, 2.52)
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|Timestep too small|simulation\(s\) aborted", re.MULTILINE)


def run_log(run_folder, bench, corner, code):
    log = Path(run_folder) / "spec" / bench / f"{corner}_band_{float(code)}" / "run.log"
    if not log.is_file():
        raise FileNotFoundError(f"no run log {log}")
    text = log.read_text(errors="replace")
    error = SPICE_ERROR.search(text)
    if error:
        raise ValueError(f"{log}: ngspice reported an error near '{error[0]}'")
    return text


def figure(text, name, where):
    pattern = re.compile(rf"^{name}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"{where}: {len(found)} values of {name}, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{where}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {name} = {found[0]}")
    return value


def band_frequencies(run_folder):
    table = {}
    for corner in CORNERS:
        for code in BAND_CODES:
            text = run_log(run_folder, "band_frequency", corner, code)
            table[corner, code] = figure(text, "f_lo_ghz", f"band_frequency {corner} band={code}")
    return table


def band_powers(run_folder):
    table = {}
    for code in POWER_CODES:
        text = run_log(run_folder, "power", "typical", code)
        where = f"power typical band={code}"
        table[code] = (figure(text, "p_rail_mw", where), figure(text, "f_lo_ghz", where))
    return table


def plot_band_frequency(table, path):
    fig, ax = plt.subplots(figsize=(6.4, 3.2))
    for corner in CORNERS:
        ax.plot(BAND_CODES, [table[corner, code] for code in BAND_CODES], marker=".", ms=3, lw=0.8, label=corner)
    for edge in BAND_EDGES_GHZ:
        ax.axhline(edge, color="k", lw=0.5, ls="--")
    ax.set_xlabel("band code")
    ax.set_ylabel("LO frequency (GHz)")
    ax.set_xlim(0, 31)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=110)


def plot_power_band(table, path):
    fig, (ax_code, ax_freq) = plt.subplots(1, 2, figsize=(6.4, 3.2), sharey=True)
    power = [table[code][0] for code in POWER_CODES]
    frequency = [table[code][1] for code in POWER_CODES]
    ax_code.plot(POWER_CODES, power, marker="o", ms=3, lw=0.8)
    ax_code.set_xlabel("band code")
    ax_code.set_ylabel("active power (mW)")
    ax_freq.plot(frequency, power, marker="o", ms=3, lw=0.8)
    for code, x, y in zip(POWER_CODES, frequency, power):
        ax_freq.annotate(str(code), (x, y), textcoords="offset points", xytext=(3, 3), fontsize=7)
    ax_freq.set_xlabel("LO frequency (GHz)")
    fig.tight_layout()
    fig.savefig(path, dpi=110)


def main(band_folder, power_folder, out_folder):
    frequencies = band_frequencies(band_folder)
    powers = band_powers(power_folder)
    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    plot_band_frequency(frequencies, out / "band_frequency.png")
    plot_power_band(powers, out / "power_band.png")
    print(f"band_frequency.png and power_band.png written to {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 -m measure.plot_datasheet BAND_RUNS POWER_RUNS OUT_FOLDER")
    main(*sys.argv[1:4])
