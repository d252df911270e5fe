import numpy as np
import pytest

from measure.sequences import SequenceError, burst_wake, read_records, summarise

CLOCK = 8 / 2.4e9


def write_burst(path, rise=100e-9, fall=600e-9, settle_f=150e-9, settle_vlo=0.0, steps=()):
    lines = [f"e 0 {rise:.6e} en_rise 31 1.200"]
    for time, kind, value in steps:
        lines.append(f"e 0 {time:.6e} {kind} {value}")
    for time in np.arange(rise + 20e-9, fall, CLOCK):
        average = 2.4e9 + (30e6 if time < settle_f else 0.0)
        vlo = 0.30 if time < settle_vlo else 0.37
        lines.append(f"r 0 {time:.6e} {average:.6e} {vlo:.5f} {vlo:.5f} 12 0 1 0")
    lines.append(f"e 0 {fall:.6e} en_fall")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_wake_ends_at_the_last_frequency_record_off(tmp_path):
    burst = read_records(write_burst(tmp_path / "r.txt", settle_f=150e-9))[0]
    wake, _ = burst_wake(burst)
    assert wake == pytest.approx(50e-9, abs=CLOCK)


def test_wake_waits_for_the_supply_in_both_orders(tmp_path):
    late_supply = read_records(write_burst(tmp_path / "a.txt", settle_f=150e-9, settle_vlo=250e-9))[0]
    late_frequency = read_records(write_burst(tmp_path / "b.txt", settle_f=250e-9, settle_vlo=150e-9))[0]
    assert burst_wake(late_supply)[0] == pytest.approx(150e-9, abs=CLOCK)
    assert burst_wake(late_frequency)[0] == pytest.approx(150e-9, abs=CLOCK)


def test_a_step_ends_the_wake_span(tmp_path):
    path = write_burst(tmp_path / "r.txt", settle_f=350e-9, steps=[(360e-9, "rail_step", 1.0)])
    burst = read_records(path)[0]
    wake, end = burst_wake(burst)
    assert wake is None
    assert end == pytest.approx(359.9e-9)


def test_unsettled_bursts_are_listed(tmp_path):
    path = write_burst(tmp_path / "r.txt", settle_f=595e-9)
    summary = summarise(read_records(path))
    assert summary["unsettled"] == [0]
    assert summary["wakes"].size == 0


def test_code_histogram_and_supply_range(tmp_path):
    summary = summarise(read_records(write_burst(tmp_path / "r.txt")))
    assert set(summary["codes"]) == {12}
    assert summary["settled_vlo"] == (0.37, 0.37)


def test_garbled_record_fails(tmp_path):
    path = write_burst(tmp_path / "r.txt")
    text = path.read_text().splitlines()
    text[5] = text[5][:20]
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(SequenceError):
        read_records(path)


def test_burst_without_its_fall_fails(tmp_path):
    path = write_burst(tmp_path / "r.txt")
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(SequenceError):
        read_records(path)
