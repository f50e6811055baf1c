import numpy as np
import pytest

from measure import line_step, sense_sweep
from measure.waveform import MeasureError
from tests.helpers import write_settle, write_wave

LOADS = [2e-3, 5e-3, 10e-3, 20e-3, 30e-3, 40e-3, 50e-3]


@pytest.fixture
def run(tmp_path):
    write_settle(tmp_path)
    return tmp_path


def write_sweep(run, gain, sense_from=164.5e-6, levels=LOADS):
    time = np.linspace(0, 246e-6, 49201)
    points_t, points_v = [0.0], [levels[0]]
    for index, level in enumerate(levels[1:]):
        edge = 165.5e-6 + 11e-6 * (index + 1)
        points_t += [edge - 1e-6, edge]
        points_v += [points_v[-1], level]
    points_t.append(time[-1])
    points_v.append(levels[-1])
    load_current = np.interp(time, points_t, points_v)
    selected = np.where((time > sense_from) & (time < 244.5e-6), 1.8, 0.0)
    write_wave(run / "sense_sweep.dat", {
        "time": time, "v(vout)": np.full_like(time, 1.8), "v(lset)": load_current,
        "i(vforce)": gain(load_current) * load_current / 1000, "v(xldo.sel0)": selected, "v(xldo.sel1)": selected,
    })


def test_sense_sweep_errors_with_sign(run):
    write_sweep(run, lambda load: np.where(load < 15e-3, 1.2, 0.9))
    figures = sense_sweep.measure(run)
    assert figures["sense_5ma_ua"] == pytest.approx(6.0, rel=1e-3)
    assert figures["sense_error_5ma_pct"] == pytest.approx(20, rel=1e-3)
    assert figures["sense_error_50ma_pct"] == pytest.approx(-10, rel=1e-3)


def test_sense_sweep_needs_every_level_inside_the_step(run):
    write_sweep(run, lambda load: np.ones_like(load), sense_from=190e-6)
    with pytest.raises(MeasureError, match="load levels"):
        sense_sweep.measure(run)


def write_line(run, rise, fall, stop=85e-6):
    time = np.linspace(0, stop, 17001)
    vin = np.interp(time, [0, 3e-6, 4e-6, 44e-6, 45e-6, stop], [2.7, 2.7, 3.6, 3.6, 2.7, 2.7])
    vout = 1.8 + np.where((time > 4e-6) & (time < 10e-6), rise, 0.0) + np.where(time > 50e-6, fall, 0.0)
    write_wave(run / "line_step.dat", {"time": time, "v(vout)": vout, "v(vin)": vin, "v(xldo.vpump)": vin + 1.6 - np.where(time > 3e-6, 0.5, 0.0)})


def test_line_step_keeps_the_sign_of_each_excursion(run):
    write_line(run, 2e-3, -1e-3)
    figures = line_step.measure(run)
    assert figures["rise_excursion_mv"] == pytest.approx(2.0, rel=1e-3)
    assert figures["fall_excursion_mv"] == pytest.approx(-1.0, rel=1e-3)
    assert figures["pump_offset_lowest_v"] == pytest.approx(1.1, rel=1e-3)


def test_line_step_needs_the_tail(run):
    write_line(run, 2e-3, -1e-3, stop=60e-6)
    with pytest.raises(MeasureError, match="too soon"):
        line_step.measure(run)
