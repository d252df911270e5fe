import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.rawfile import RawFileError, read_raw, signal
from measure.band_step_post import measure as band_step
from measure.stress import device_stress
from measure.spectrum import mean_frequency, phase_only, sideband_dbc
from measure.wakeup import late_kicks, status_times, wake_time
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


def test_wake_counts_the_ripple_of_a_mean_supply():
    # a mean of 0.40 V with 24 mV of ripple until 150 ns reaches 0.412 V
    t, vlo, lo = wake_record(t_step=40e-9, t_vlo=20e-9)
    vlo = np.full_like(t, 0.40)
    ripple = np.where(t < 150e-9, 24e-3, 16e-3)
    wake, _ = wake_time(t, vlo, lo, 5e-9, 255e-9, ripple=ripple)
    assert abs(wake - 145e-9) < 0.1e-9
    without, _ = wake_time(t, vlo, lo, 5e-9, 255e-9)
    assert without < 60e-9


def test_wake_counts_from_enable():
    t, vlo, lo = wake_record()
    late, _ = wake_time(t, vlo, lo, 20e-9, 255e-9)
    early, _ = wake_time(t, vlo, lo, 5e-9, 255e-9)
    assert abs(early - late - 15e-9) < 1e-12


def test_wake_never_settles():
    t, vlo, lo = wake_record(t_vlo=250e-9)
    wake, _ = wake_time(t, vlo, lo, 5e-9, 255e-9)
    assert wake is None


def test_a_wake_past_the_row_reads_above_it():
    # A wake that settles 201 ns after en must read above the 200 ns row: either timed, or,
    # unsettled within the span, as the whole span, as the loop bench reports it.
    from measure.loop_post import WAKE_SPAN
    t, vlo, lo = wake_record(t_vlo=206e-9, t_end=WAKE_SPAN + 5e-9)
    wake, _ = wake_time(t, vlo, lo, 5e-9, 5e-9 + WAKE_SPAN)
    figure = WAKE_SPAN if wake is None else wake
    assert figure > 200e-9


def test_wake_rejects_a_short_record():
    t, vlo, lo = wake_record(t_end=200e-9)
    with pytest.raises(ValueError):
        wake_time(t, vlo, lo, 5e-9, 255e-9)


# LATE KICKS

def kick_record(kick_times, clock_start=20e-9):
    t = np.arange(0, 100e-9, 10e-12)
    clock = np.where((t >= clock_start) & (np.mod(t - clock_start, 1.6e-9) < 0.8e-9), 1.0, 0.0)
    kick = np.zeros_like(t)
    for start in kick_times:
        kick[(t >= start) & (t < start + 1.5e-9)] = 1.0
    return t, kick, clock


def test_kicks_before_the_first_clock_are_not_late():
    t, kick, clock = kick_record([10e-9, 15e-9, 40e-9, 70e-9])
    assert late_kicks(t, kick, clock, 5e-9, 0.5) == 2
    t, kick, clock = kick_record([10e-9, 15e-9])
    assert late_kicks(t, kick, clock, 5e-9, 0.5) == 0


# STATUS OUTPUTS

def test_status_time_counts_from_enable_and_counts_drops():
    t = np.arange(0, 100e-9, 10e-12)
    status = np.where((t >= 40e-9) & ((t < 60e-9) | (t >= 70e-9)), 1.2, 0.0)
    time, drops = status_times(t, status, 5e-9, 95e-9, 0.6)
    assert time == pytest.approx(35e-9, abs=20e-12)
    assert drops == 1


def test_status_that_never_rises():
    t = np.arange(0, 100e-9, 10e-12)
    assert status_times(t, np.zeros_like(t), 5e-9, 95e-9, 0.6) == (None, 0)


def test_late_kicks_need_a_clock():
    t, kick, clock = kick_record([10e-9], clock_start=200e-9)
    with pytest.raises(ValueError):
        late_kicks(t, kick, clock, 5e-9, 0.5)


# DEVICE STRESS

def stress_waves():
    """Class-D drain, a gate in antiphase that peaks at 1.3 V, and a source held at 0.2 V."""
    t = np.arange(0, 10e-9, 1e-12)
    swing = np.sin(2 * np.pi * 2.4e9 * t)
    return {
        "time": t,
        "v(d)": np.maximum(0.0, 1.1 * swing),
        "v(g)": 0.6 - 0.7 * swing,
        "v(s)": np.full_like(t, 0.2),
        "v(x)": 0.5 + 0.4 * swing,
    }


def test_stress_names_the_pair_that_sets_it():
    volts, device, pair = device_stress(stress_waves(), {"m1": ("d", "g", "s", "s")})
    assert (device, pair) == ("m1", "drain-gate")
    assert volts == pytest.approx(1.3, abs=0.005)


def test_stress_counts_pairs_with_ground():
    volts, device, pair = device_stress(stress_waves(), {"m1": ("s", "g", "s", None)})
    assert pair == "gate-bulk"
    assert volts == pytest.approx(1.3, abs=0.005)


def test_stress_picks_the_worst_device_in_both_orders():
    devices = {"m1": ("d", "g", "s", "s"), "sw": ("x", "s", "x", "s")}
    for order in (list(devices), list(reversed(devices))):
        volts, device, _ = device_stress(stress_waves(), {name: devices[name] for name in order})
        assert device == "m1"
        assert volts == pytest.approx(1.3, abs=0.005)


def test_stress_needs_every_node():
    with pytest.raises(RawFileError):
        device_stress(stress_waves(), {"m1": ("d", "missing", None, None)})


# BAND STEP

def band_step_record(dip):
    """LO that moves from 2.30 to 2.25 GHz when band4 rises at 200 ns, and vlo that dips."""
    t = np.arange(0, 300e-9, 5e-12)
    freq = np.where(t < 200e-9, 2.30e9, 2.25e9)
    lo = np.sin(2 * np.pi * np.cumsum(freq) * 5e-12)
    vlo = 0.37 - dip * np.exp(-np.maximum(t - 200e-9, 0) / 10e-9) * (t >= 200e-9)
    band4 = np.where(t < 200e-9, 0.0, 1.2)
    waves = {"time": t, "v(lo_p)": np.maximum(lo, 0), "v(lo_n)": np.maximum(-lo, 0), "v(vlo)": vlo,
             "v(vdd_core)": np.full_like(t, 1.2), "v(band4)": band4}
    for bit in range(5):
        waves[f"v(code{bit})"] = np.full_like(t, 1.2 if bit == 3 else 0.0)
    return waves


def test_band_step_reads_the_move_and_the_dip():
    figures = band_step(band_step_record(0.06))
    assert figures["f_before_ghz"] == pytest.approx(2.30, abs=0.005)
    assert figures["f_after_ghz"] == pytest.approx(2.25, abs=0.005)
    assert figures["vlo_min_after_v"] == pytest.approx(0.31, abs=0.002)
    assert figures["code_after"] == 8
    # vlo stays under 0.33 V while 0.06 exp(-t/10 ns) exceeds 0.04 V
    assert figures["outside_window_ns"] == pytest.approx(10 * np.log(0.06 / 0.04), abs=0.1)


def test_band_step_inside_the_window_reports_no_time_outside():
    assert band_step(band_step_record(0.02))["outside_window_ns"] == 0.0


def test_band_step_record_cut_at_the_move_fails():
    waves = band_step_record(0.02)
    keep = waves["time"] <= 201e-9
    with pytest.raises(ValueError, match="after the band move"):
        band_step({name: values[keep] for name, values in waves.items()})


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
