import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.rawfile import RawFileError, read_raw, signal
from measure.spectrum import mean_frequency, phase_only, sideband_dbc
from measure.wakeup import wake_time
from measure.worst import worst

CASES = Path(__file__).parent / "cases"
STEP = 1e-12


def carrier(f0, fm, pm_dbc=None, am_dbc=None, span=150e-9):
    t = np.arange(0, span, STEP)
    beta = 2 * 10 ** (pm_dbc / 20) if pm_dbc is not None else 0.0
    depth = 2 * 10 ** (am_dbc / 20) if am_dbc is not None else 0.0
    phase = 2 * np.pi * f0 * t + beta * np.sin(2 * np.pi * fm * t)
    return t, (1 + depth * np.cos(2 * np.pi * fm * t)) * np.cos(phase)


# SPUR READER

@pytest.mark.parametrize("f0, fm", [(2.44e9, 610e6), (2.64e9, 660e6), (2.24e9, 560e6)])
def test_phase_modulated_sideband_is_read(f0, fm):
    t, x = carrier(f0, fm, pm_dbc=-40)
    level, found = sideband_dbc(t, x, fm)
    assert abs(level + 40) < 1.0
    assert abs(found - f0) < 10e6


def test_second_offset_reads_the_floor_of_a_single_tone():
    t, x = carrier(2.64e9, 660e6, pm_dbc=-40)
    level, _ = sideband_dbc(t, x, 2 * 660e6)
    assert level < -70


def test_amplitude_modulation_counts_in_the_spur_and_not_in_phase():
    t, x = carrier(2.44e9, 610e6, am_dbc=-42)
    level, f0 = sideband_dbc(t, x, 610e6)
    assert abs(level + 42) < 1.0
    grid, pm = phase_only(t, x, f0)
    phase_level, _ = sideband_dbc(grid, pm, 610e6, carrier_hz=f0)
    assert phase_level < -60


def test_phase_only_keeps_phase_modulation():
    t, x = carrier(2.44e9, 610e6, pm_dbc=-46, am_dbc=-40)
    level, f0 = sideband_dbc(t, x, 610e6)
    grid, pm = phase_only(t, x, f0)
    phase_level, _ = sideband_dbc(grid, pm, 610e6, carrier_hz=f0)
    assert abs(phase_level + 46) < 1.0
    assert level > -40.5


def test_factor_two_in_depth_is_six_db():
    t, x = carrier(2.44e9, 610e6, pm_dbc=-40)
    _, x2 = carrier(2.44e9, 610e6, pm_dbc=-34)
    assert abs(sideband_dbc(t, x2, 610e6)[0] - sideband_dbc(t, x, 610e6)[0] - 6) < 0.5


def test_mean_frequency():
    t = np.arange(0, 20e-9, STEP)
    assert abs(mean_frequency(t, np.sin(2 * np.pi * 610e6 * t), 0.0) - 610e6) < 1e5


# WAKE-UP

def wake_record(t_enable=5e-9, t_step=90e-9, t_vlo=60e-9, f1=2.30e9, f2=2.44e9, t_end=255e-9):
    """LO that jumps from f1 to f2 at t_step, and vlo that enters the window at t_vlo."""
    t = np.arange(0, t_end + 5e-9, STEP)
    freq = np.where(t < t_step, f1, f2)
    lo = np.sin(2 * np.pi * np.cumsum(freq) * STEP)
    lo[t < t_enable + 10e-9] = 0.0
    vlo = np.where(t < t_vlo, 0.30, 0.37)
    return t, vlo, lo


def test_wake_ends_sixteen_cycles_after_the_frequency_step():
    t, vlo, lo = wake_record()
    wake, settled = wake_time(t, vlo, lo, 5e-9, 255e-9)
    assert abs(settled - 2.44e9) < 1e6
    # the last average that still holds a cycle before the step
    assert 90e-9 + 14 / 2.44e9 - 5e-9 < wake < 90e-9 + 16 / 2.44e9 - 5e-9


def test_wake_waits_for_the_supply():
    t, vlo, lo = wake_record(t_step=40e-9, t_vlo=120e-9)
    wake, _ = wake_time(t, vlo, lo, 5e-9, 255e-9)
    assert abs(wake - 115e-9) < 0.1e-9


def test_wake_counts_from_enable():
    t, vlo, lo = wake_record()
    late, _ = wake_time(t, vlo, lo, 20e-9, 255e-9)
    early, _ = wake_time(t, vlo, lo, 5e-9, 255e-9)
    assert abs(early - late - 15e-9) < 1e-12


def test_wake_never_settles():
    t, vlo, lo = wake_record(t_vlo=250e-9)
    wake, _ = wake_time(t, vlo, lo, 5e-9, 255e-9)
    assert wake is None


def test_wake_rejects_a_short_record():
    t, vlo, lo = wake_record(t_end=200e-9)
    with pytest.raises(ValueError):
        wake_time(t, vlo, lo, 5e-9, 255e-9)


# WORST-CASE PICKER

@pytest.mark.parametrize("order", [("slow_hot", "fast_cold"), ("fast_cold", "slow_hot")])
def test_worst_picks_by_sense_in_both_orders(order):
    values = {"slow_hot": -41.0, "fast_cold": -52.5}
    values = {name: values[name] for name in order}
    assert worst(values, "max") == ("slow_hot", -41.0)
    assert worst(values, "min") == ("fast_cold", -52.5)


def test_worst_rejects_missing_values():
    with pytest.raises(ValueError):
        worst({"typical": float("nan"), "slow_hot": 1.0}, "max")
    with pytest.raises(ValueError):
        worst({}, "max")


# WAVEFORM FILE

@pytest.fixture(scope="module")
def small_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(CASES / "small_raw.sp", folder)
    subprocess.run(["ngspice", "-b", "small_raw.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "small.raw"


def test_raw_file_reads(small_raw):
    waves = read_raw(small_raw)
    assert waves["time"][-1] == pytest.approx(2e-9)
    assert np.max(signal(waves, "in")) == pytest.approx(1.0, abs=0.02)
    assert np.max(signal(waves, "out")) < 0.9


def test_truncated_raw_file_fails(small_raw, tmp_path):
    blob = small_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut)


def test_garbled_raw_file_fails(small_raw, tmp_path):
    blob = bytearray(small_raw.read_bytes())
    start = blob.find(b"Binary:\n") + 8
    blob[start + 8 * 3 * 50: start + 8 * 3 * 50 + 8] = b"\xff" * 8
    bad = tmp_path / "nan.raw"
    bad.write_bytes(bytes(blob))
    with pytest.raises(RawFileError):
        read_raw(bad)
    header = tmp_path / "header.raw"
    header.write_bytes(small_raw.read_bytes().replace(b"No. Points:", b"No. Pints:"))
    with pytest.raises(RawFileError):
        read_raw(header)


def test_missing_waveform_fails(small_raw):
    with pytest.raises(RawFileError):
        signal(read_raw(small_raw), "vlo")
