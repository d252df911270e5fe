import numpy as np
import pytest

from measure.pushing import pushing_dynamics

STEP = 2e-12


def lo_with_step(fast, static, tau, t_step=60e-9, v_low=0.33, v_high=0.39, f0=2.2e9, t_end=220e-9):
    t = np.arange(0, t_end, STEP)
    dv = v_high - v_low
    after = t >= t_step
    excess = np.where(after, (fast - static) * dv * np.exp(-(t - t_step) / tau), 0.0)
    frequency = f0 + np.where(after, static * dv, 0.0) + excess
    phase = 2 * np.pi * np.cumsum(frequency) * STEP
    return t, np.sin(phase)


@pytest.mark.parametrize("fast, static, tau", [(440e6, 140e6, 33e-9), (10e6, 65e6, 5e-9)])
def test_pushing_step_is_read(fast, static, tau):
    t, diff = lo_with_step(fast, static, tau)
    read_static, read_fast, read_tau = pushing_dynamics(t, diff, 60e-9, 0.33, 0.39)
    assert read_static == pytest.approx(static, rel=0.05)
    assert read_fast - static == pytest.approx(fast - static, rel=0.1)
    assert read_tau == pytest.approx(tau, rel=0.15)


def test_pushing_step_without_slow_part():
    t, diff = lo_with_step(100e6, 100e6, 10e-9)
    static, fast, tau = pushing_dynamics(t, diff, 60e-9, 0.33, 0.39)
    assert static == pytest.approx(100e6, rel=0.05)
    assert fast == pytest.approx(100e6, rel=0.05)
    assert tau == 1e-9


def test_short_record_fails():
    t, diff = lo_with_step(440e6, 140e6, 33e-9, t_end=150e-9)
    with pytest.raises(ValueError):
        pushing_dynamics(t, diff, 60e-9, 0.33, 0.39)
