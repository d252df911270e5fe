import os
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    __package__ = "measure"

from measure.rawfile import read_raw
from measure.stress import device_stress

SETTLED = 5e-9
BANDS = (31, 0)


def core_devices():
    devices = {
        "xm1": ("lo_p", "xcore.gate_p", None, None),
        "xm2": ("lo_n", "xcore.gate_n", None, None),
    }
    for bit in range(5):
        devices[f"xms{bit}"] = (f"xcore.sw_p{bit}", f"xcore.gate_b{bit}", f"xcore.sw_n{bit}", None)
    return devices


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = [(device_stress(read_raw(folder / f"cov_raw_{band}"), core_devices(), SETTLED), band) for band in BANDS]
    (volts, device, pair), band = max(results, key=lambda item: item[0][0])
    print(f"stress_v = {volts:.6g}")
    print(f"stress set by {device} across {pair} at band {band}")


if __name__ == "__main__":
    main()
