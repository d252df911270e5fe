import sys
from collections import Counter
from pathlib import Path

import numpy as np

WINDOW = (0.33, 0.41)
TOLERANCE_HZ = 5e6
SETTLE_SPAN = 25e-9
STEP_GUARD = 0.1e-9   # a record holds samples up to one model step (50 ps) after its stamp


class SequenceError(ValueError):
    pass


def read_records(path):
    """Burst list from a sequence bench record file: enable, events, fall and clock records."""
    bursts = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            try:
                kind, index, time = fields[0], int(fields[1]), float(fields[2])
                burst = bursts.setdefault(index, {"events": [], "records": []})
                if kind == "r":
                    burst["records"].append([time] + [float(value) for value in fields[3:10]])
                    if len(fields) != 10:
                        raise ValueError
                elif kind == "e" and fields[3] == "en_rise":
                    burst["rise"], burst["band"], burst["vdd"] = time, int(fields[4]), float(fields[5])
                elif kind == "e" and fields[3] == "en_fall":
                    burst["fall"] = time
                elif kind == "e" and fields[3] in ("rail_step", "band_step", "band_jump"):
                    burst["events"].append((time, fields[3], float(fields[4])))
                else:
                    raise ValueError
            except (ValueError, IndexError) as error:
                raise SequenceError(f"{path}:{number}: unreadable line {line.strip()!r}") from error
    for index, burst in bursts.items():
        if "rise" not in burst or "fall" not in burst:
            raise SequenceError(f"{path}: burst {index} has no enable or no fall")
        burst["records"] = np.array(burst["records"]).reshape(-1, 8)
    return [bursts[index] for index in sorted(bursts)]


def burst_wake(burst):
    """Wake time of one burst, or None when it has not settled before its first step or its end.

    The record's averages are over 16 LO cycles, stamped at each comparator clock edge, as the
    transistor benches read them.
    """
    rise = burst["rise"]
    steps = [time - STEP_GUARD for time, kind, _ in burst["events"] if kind != "band_jump" and time > rise]
    end = min(steps + [burst["fall"]])
    records = burst["records"]
    records = records[(records[:, 0] > rise) & (records[:, 0] <= end)]
    averaged = records[records[:, 1] > 0]
    tail = averaged[averaged[:, 0] >= end - SETTLE_SPAN]
    if tail.shape[0] < 2:
        return None, end
    settled = np.mean(tail[:, 1])
    bad = [averaged[0, 0]]
    off = np.abs(averaged[:, 1] - settled) > TOLERANCE_HZ
    if np.any(off):
        bad.append(averaged[off, 0][-1])
    out = (records[:, 2] < WINDOW[0]) | (records[:, 3] > WINDOW[1])
    if np.any(out):
        bad.append(records[out, 0][-1])
    last_bad = max(bad)
    if last_bad >= end - 0.5 * SETTLE_SPAN:
        return None, end
    return last_bad - rise, end


def summarise(bursts):
    wakes, unsettled = [], []
    settled_low, settled_high = np.inf, -np.inf
    step_low, step_high = np.inf, -np.inf
    codes = Counter()
    for index, burst in enumerate(bursts):
        wake, end = burst_wake(burst)
        if wake is None:
            unsettled.append(index)
            continue
        wakes.append(wake)
        records = burst["records"]
        before = records[(records[:, 0] > burst["rise"] + wake) & (records[:, 0] <= end)]
        after = records[records[:, 0] > end]
        if before.size:
            settled_low = min(settled_low, before[:, 2].min())
            settled_high = max(settled_high, before[:, 3].max())
            codes.update(before[:, 4].astype(int))
        if after.size:
            step_low = min(step_low, after[:, 2].min())
            step_high = max(step_high, after[:, 3].max())
    return {
        "wakes": np.array(wakes),
        "unsettled": unsettled,
        "settled_vlo": (settled_low, settled_high),
        "step_vlo": (step_low, step_high),
        "codes": codes,
    }


def report(name, bursts, summary):
    wakes = summary["wakes"] * 1e9
    print(f"{name}: {len(bursts)} bursts, {len(wakes)} settled")
    if wakes.size:
        low, median, p99, high = np.percentile(wakes, [0, 50, 99, 100])
        print(f"  wake-up (ns): least {low:.1f}, median {median:.1f}, 99th percentile {p99:.1f}, most {high:.1f}")
        print(f"  bursts with a wake over 200 ns: {int(np.count_nonzero(wakes > 200))}")
    print("  vlo after the wake, before any step (V): {:.4f} to {:.4f}".format(*summary["settled_vlo"]))
    print("  vlo after a rail or band step (V): {:.4f} to {:.4f}".format(*summary["step_vlo"]))
    histogram = ", ".join(f"{code}: {count}" for code, count in sorted(summary["codes"].items()))
    print(f"  settled code, comparator clocks at each: {histogram}")
    never = summary["unsettled"]
    print(f"  bursts that never settled: {len(never)}" + (f" ({', '.join(map(str, never))})" if never else ""))


def plot(results, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 3.2))
    edges = np.arange(0, 205, 5)
    for name, summary in results:
        ax.hist(summary["wakes"] * 1e9, bins=edges, histtype="step", label=name)
    ax.axvline(200, color="k", lw=0.5, ls="--")
    ax.set_xlabel("wake-up (ns)")
    ax.set_ylabel("bursts")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=110)


def main(arguments):
    if len(arguments) < 3:
        raise SystemExit("usage: python3 -m measure.sequences BURSTS PLOT.png RECORDS...")
    expected = int(arguments[0])
    results = []
    for path in arguments[2:]:
        bursts = read_records(path)
        if len(bursts) != expected:
            raise SequenceError(f"{path}: {len(bursts)} bursts, {expected} expected")
        summary = summarise(bursts)
        name = Path(path).parent.name
        report(name, bursts, summary)
        results.append((name, summary))
    plot(results, arguments[1])


if __name__ == "__main__":
    main(sys.argv[1:])
