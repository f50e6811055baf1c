import numpy as np
import pytest

from measure import metrics
from measure.waveform import MeasureError
from tests.helpers import ring


def test_average_ignores_uneven_steps():
    time = np.concatenate([np.linspace(0, 1, 1001), np.linspace(1.001, 2, 3)])
    value = np.where(time < 1, 1.0, 3.0)
    assert metrics.average(time, value, 0, 2) == pytest.approx(2.0, abs=0.01)


def test_ripple_removes_drift():
    time = np.linspace(0, 10e-6, 5001)
    value = 1.8 + 1e3 * time + 0.5e-3 * np.sin(2 * np.pi * 2e6 * time)
    assert metrics.ripple(time, value, 0, 10e-6) == pytest.approx(1e-3, rel=0.06)


def test_undershoot_depth_and_sign():
    time = np.linspace(0, 20e-6, 20001)
    value = 1.8 - 0.06 * np.exp(-((time - 13e-6) / 1e-6) ** 2)
    assert metrics.undershoot(time, value, 10e-6, 20e-6) == pytest.approx(0.06, rel=0.01)
    assert metrics.undershoot(time, 3.6 - value, 10e-6, 20e-6) < 0.001


@pytest.mark.parametrize("ratio", [0.1, 0.3, 0.5])
def test_peak_ratio_of_a_known_ring(ratio):
    time = np.linspace(0, 20e-6, 40001)
    value = 1.8 + ring(time, 2e-6, 1e-3, ratio, 1.1e6)
    assert metrics.peak_ratio(time, value, 2e-6, 20e-6, floor=1e-6) == pytest.approx(ratio, rel=0.05)


def test_peak_ratio_under_irregular_ripple():
    rng = np.random.default_rng(7)
    time = np.linspace(0, 20e-6, 80001)
    bursts = np.cumsum(rng.uniform(3.7e-6, 6.2e-6, 8))
    ripple = sum(0.2e-3 * np.exp(-np.clip(time - b, 0, None) / 1e-6) * (time >= b) for b in bursts)
    value = 1.8 + ring(time, 2e-6, 5e-3, 0.4, 1.1e6) + ripple
    ratio = metrics.peak_ratio(time, value, 2e-6, 20e-6, floor=0.3e-3)
    assert ratio == pytest.approx(0.4, abs=0.06)


def test_growing_ring_is_not_hidden():
    time = np.linspace(0, 6e-6, 30001)
    value = ring(time, 1e-6, 1e-3, 1.5, 1e6)
    assert metrics.peak_ratio(time, value, 1e-6, 6e-6, floor=1e-5) > 1.0


def test_settle_time_against_given_final_value():
    time = np.linspace(0, 200e-6, 20001)
    value = np.where(time < 10e-6, 0.0, 1.8 + 0.05 * np.exp(-(time - 10e-6) / 40e-6))
    settled = metrics.settle_time(time, value, 10e-6, 1.8, 0.02)
    assert settled == pytest.approx(40e-6 * np.log(0.05 / 0.036), rel=0.02)


def test_settle_time_fails_if_never_inside():
    time = np.linspace(0, 1e-4, 101)
    with pytest.raises(MeasureError):
        metrics.settle_time(time, np.zeros_like(time), 0, 1.8, 0.02)


def test_tone_amplitude():
    time = np.linspace(0, 50e-6, 50001)
    value = 1.8 + 0.5e-3 * np.sin(2 * np.pi * 100e3 * time + 0.3) + 1e-3 * np.sin(2 * np.pi * 2e6 * time)
    assert metrics.tone_amplitude(time, value, 100e3, 10e-6, 50e-6) == pytest.approx(0.5e-3, rel=0.01)


def test_falling_crossing():
    x = np.array([2.7, 2.6, 2.5, 2.4])
    y = np.array([1.8, 1.8, 1.78, 1.74])
    assert metrics.falling_crossing(x, y, 1.764) == pytest.approx(2.46, abs=1e-9)


def test_window_needs_samples():
    with pytest.raises(MeasureError):
        metrics.average(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 2, 3)


def test_level_step_without_ring_reads_zero():
    time = np.linspace(0, 10e-6, 10001)
    settling = 1 - np.exp(-np.clip(time - 2e-6, 0, None) / 0.3e-6)
    wiggle = 2e-6 * np.sin(2 * np.pi * 1e6 * time) * np.exp(-np.clip(time - 2e-6, 0, None) / 1e-6)
    value = 1.8 - 0.3e-3 * settling * (time >= 2e-6) + wiggle * (time >= 2e-6)
    assert metrics.peak_ratio(time, value, 2e-6, 10e-6, floor=0) < 0.05


def test_first_rise_ignores_falling_edges():
    time = np.arange(6.0)
    value = np.array([1.0, 0.0, 0.0, 1.0, 1.0, 0.0])
    assert metrics.first_rise(time, value, 0.5) == 3.0
    with pytest.raises(MeasureError):
        metrics.first_rise(time, -value, 0.5)


def level_shift_response(time, step, shift, dip, ratio=None, frequency=60e3):
    """VOUT after a load step: a dip below a new level that lies shift lower, then a recovery."""
    elapsed = np.clip(time - step, 0, None)
    response = np.where(time >= step, -shift * (1 - np.exp(-elapsed / 1e-6)) - dip * (elapsed / 3e-6) * np.exp(1 - elapsed / 3e-6), 0.0)
    if ratio is not None:
        decay = np.log(ratio) * 2 * frequency
        response = np.where(time >= step, -shift * (1 - np.exp(-elapsed / 1e-6)) - dip * np.exp(decay * elapsed) * np.sin(2 * np.pi * frequency * elapsed), 0.0)
    return 1.8 + response


def test_disturbance_drops_the_level_before_the_step():
    time = np.linspace(0, 60e-6, 60001)
    vout = level_shift_response(time, 5e-6, 1.6e-3, 4e-3)
    assert metrics.peak_ratio(time, vout, 5e-6, 60e-6, 1e-6) > 1
    assert metrics.peak_ratio(time, vout, 5e-6, 60e-6, 1e-6, disturbance=True) == 0.0


@pytest.mark.parametrize("ratio", [0.2, 0.5])
def test_disturbance_keeps_the_ring_after_the_dip(ratio):
    time = np.linspace(0, 100e-6, 100001)
    vout = level_shift_response(time, 5e-6, 1.6e-3, 4e-3, ratio=ratio)
    assert metrics.peak_ratio(time, vout, 5e-6, 100e-6, 1e-6, disturbance=True) == pytest.approx(ratio, abs=0.03)
