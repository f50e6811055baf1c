import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import fb_pin, push
from measure.waveform import MeasureError
from tests.helpers import write_settle, write_wave

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def run(tmp_path):
    write_settle(tmp_path)
    return tmp_path


def write_fb_pin(run, first, second, reading=1.5e-3, select=(2.1e-6, 18.1e-6), stop=20e-6):
    """VOUT with two excursions in the fb step, and ATEST settling to fb plus reading."""
    time = np.linspace(0, stop, int(stop / 5e-9) + 1)
    on = (time >= select[0]) & (time < select[1])
    bump = lambda at, height: height * np.exp(-(((time - at) / 0.5e-6) ** 2))
    vout = 1.8 + bump(4e-6, first) + bump(10e-6, second)
    fb = vout / 1.5
    atest = np.where(on, fb + reading - (fb + reading) * np.exp(-np.clip(time - select[0], 0, None) / 1e-6), 0.0)
    write_wave(
        run / "fb_pin.dat",
        {
            "time": time,
            "v(vout)": vout,
            "v(atest)": atest,
            "v(xldo.xea.fb)": fb,
            "v(xldo.sel0)": np.where(on, 1.8, 0.0),
            "v(xldo.sel1)": np.zeros_like(time),
        },
    )


@pytest.mark.parametrize("first, second", [(30e-3, -45e-3), (-45e-3, 30e-3)])
def test_fb_pin_takes_the_larger_excursion(run, first, second):
    write_fb_pin(run, first, second)
    figures = fb_pin.measure(run)
    assert figures["vout_error_pct"] == pytest.approx(2.5, rel=1e-3)
    assert figures["vout_worst_v"] == pytest.approx(1.755, abs=1e-5)


@pytest.mark.parametrize("reading", [4e-3, -7e-3])
def test_fb_pin_reading_with_sign(run, reading):
    write_fb_pin(run, 1e-3, -1e-3, reading=reading)
    assert fb_pin.measure(run)["reading_error_mv"] == pytest.approx(1e3 * reading, abs=0.01)


def test_fb_pin_needs_the_fb_step(run):
    write_fb_pin(run, 1e-3, -1e-3, select=(30e-6, 40e-6))
    with pytest.raises(MeasureError, match="never starts"):
        fb_pin.measure(run)


def test_fb_pin_record_past_the_step(run):
    write_fb_pin(run, 1e-3, -1e-3, select=(2.1e-6, 30e-6))
    with pytest.raises(MeasureError, match="before the fb step has ended"):
        fb_pin.measure(run)


def test_fb_pin_missing_and_garbled_fail(run):
    with pytest.raises(MeasureError, match="missing"):
        fb_pin.measure(run)
    shutil.copy(CASES / "garbled.dat", run / "fb_pin.dat")
    with pytest.raises(MeasureError):
        fb_pin.measure(run)


def write_push(run, peak, level, drift=0.0, pushed=-1e-3, stop=60e-6):
    time = np.linspace(0, stop, int(stop / 10e-9) + 1)
    start = 1e-6
    elapsed = np.clip(time - start, 0, None)
    vout = 1.8 + np.where(time >= start, level + (peak - level) * np.exp(-(((elapsed - 15e-6) / 6e-6) ** 2)), 0.0)
    vout = vout + drift * elapsed / stop
    load_current = np.where(time >= start, pushed, 0.0)
    write_wave(run / "push.dat", {"time": time, "v(vout)": vout, "v(lset)": load_current})


@pytest.mark.parametrize("peak, level, expected", [(27e-3, 18e-3, 1.5), (9e-3, 18e-3, 1.0)])
def test_push_takes_the_highest_point(run, peak, level, expected):
    write_push(run, peak, level)
    figures = push.measure(run)
    assert figures["vout_error_pct"] == pytest.approx(expected, rel=2e-3)


def test_push_still_moving_fails(run):
    write_push(run, 20e-3, 18e-3, drift=15e-3)
    with pytest.raises(MeasureError, match="still moves"):
        push.measure(run)


def test_push_out_of_band_is_decided_while_moving(run):
    write_push(run, 40e-3, 40e-3, drift=15e-3)
    assert push.measure(run)["vout_error_pct"] > 2


def test_push_needs_a_push(run):
    write_push(run, 1e-3, 1e-3, pushed=0.0)
    with pytest.raises(MeasureError, match="no current"):
        push.measure(run)


def test_push_missing_and_garbled_fail(run):
    with pytest.raises(MeasureError, match="missing"):
        push.measure(run)
    shutil.copy(CASES / "garbled.dat", run / "push.dat")
    with pytest.raises(MeasureError):
        push.measure(run)
