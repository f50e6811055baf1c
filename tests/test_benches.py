import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import bias_hv, clamp, clock_stop, dropout, fb_step, function, load_release, mismatch, powerup
from measure import psrr, quiescent, rail_tap, recovery, reenable, restart, ripple, settle, stability_heavy, stability_light, startup
from measure import low_vin, undershoot, weak_pump
from measure.waveform import MeasureError, load
from tests.helpers import ring, write_settle, write_wave

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def run(tmp_path):
    write_settle(tmp_path)
    return tmp_path


def grid(stop, points=20001):
    return np.linspace(0, stop, points)


def test_function_error_both_signs(run):
    time = grid(20e-6)
    for level in (1.818, 1.782):
        write_wave(run / "function.dat", {"time": time, "v(vout)": np.full_like(time, level)})
        assert function.measure(run)["vout_error_pct"] == pytest.approx(1.0, rel=1e-6)


def test_settle_figures_in_their_units(run):
    figures = settle.figures(run)
    assert figures["vb_minus_vset_mv"] == pytest.approx(4.0)
    assert figures["servo_current_na"] == pytest.approx(0.2)


def test_unconverged_correction_fails(run):
    shutil.copy(CASES / "settle_unconverged.txt", run / "settle.txt")
    with pytest.raises(MeasureError, match="did not converge"):
        settle.figures(run)


def test_garbled_correction_fails(run):
    shutil.copy(CASES / "settle_garbled.txt", run / "settle.txt")
    with pytest.raises(MeasureError, match="cannot read"):
        settle.figures(run)


def test_missing_correction_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        settle.figures(tmp_path)


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        load(CASES / "garbled.dat", ["time", "v(vout)"])


def test_short_row_fails():
    with pytest.raises(MeasureError, match="rows do not match"):
        load(CASES / "short_row.dat", ["time", "v(vout)"])


def test_missing_column_fails(run):
    time = grid(20e-6)
    write_wave(run / "function.dat", {"time": time, "v(vb)": time})
    with pytest.raises(MeasureError, match="no column v\\(vout\\)"):
        function.measure(run)


def test_missing_waveform_fails(run):
    with pytest.raises(MeasureError, match="missing"):
        function.measure(run)


def test_undershoot_reads_the_rising_step(run):
    time = grid(25e-6)
    step = 5e-6
    load_current = np.interp(time, [0, step, step + 1e-6, 25e-6], [1e-3, 1e-3, 50e-3, 50e-3])
    dip = 0.045 * np.exp(-((time - step - 1.5e-6) / 0.5e-6) ** 2)
    write_wave(run / "undershoot.dat", {
        "time": time, "v(vout)": 1.8 - dip, "v(lset)": load_current, "v(xldo.vb)": 0.8 + 10 * dip,
        "v(xldo.rail_ok)": np.where(time > 12e-6, 3.3, 3.1),
    })
    figures = undershoot.measure(run)
    assert figures["undershoot_mv"] == pytest.approx(45, rel=0.01)
    assert figures["vb_rise_v"] == pytest.approx(0.45, rel=0.01)
    assert figures["rail_ok_low_v"] == pytest.approx(3.1)


def test_ripple_peak_to_peak(run):
    time = grid(20e-6)
    write_wave(run / "ripple.dat", {
        "time": time,
        "v(vout)": 1.8 + 0.6e-3 * np.sign(np.sin(2 * np.pi * 230e3 * time)),
        "v(xldo.vpump)": 4.9 + 0.07 * np.sin(2 * np.pi * 230e3 * time),
    })
    figures = ripple.measure(run)
    assert figures["ripple_mv"] == pytest.approx(1.2, rel=0.05)
    assert figures["vpump_ripple_mv"] == pytest.approx(140, rel=0.05)


def test_quiescent_sign(run):
    time = grid(20e-6)
    write_wave(run / "quiescent.dat", {"time": time, "i(vsupply)": np.full_like(time, -160e-6)})
    assert quiescent.measure(run)["iq_ua"] == pytest.approx(160)


def steps(time, edges, low, high, rise):
    points_t, points_v = [0.0], [low]
    level = low
    for edge in edges:
        other = high if level == low else low
        points_t += [edge, edge + rise]
        points_v += [level, other]
        level = other
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


@pytest.mark.parametrize("first, second", [(0.15, 0.4), (0.4, 0.15)])
def test_light_picks_the_worse_edge(run, first, second):
    time = grid(200e-6, 200001)
    edges = [10e-6, 100e-6]
    vout = 1.8 + ring(time, edges[0], 5e-3, first, 60e3) - ring(time, edges[1], 5e-3, second, 60e3)
    vout += 0.3e-3 * np.sin(2 * np.pi * 230e3 * time)
    write_wave(run / "stability_light.dat", {
        "time": time, "v(vout)": vout, "v(lset)": steps(time, edges, 0.1e-3, 1e-3, 100e-9),
    })
    assert stability_light.measure(run)["peak_ratio"] == pytest.approx(0.4, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.1, 0.5), (0.5, 0.1)])
def test_heavy_subtracts_the_quiet_run(run, first, second):
    rng = np.random.default_rng(3)
    time = grid(14e-6, 56001)
    edges = [2e-6, 8e-6]
    bursts = np.cumsum(rng.uniform(3.7e-6, 6.2e-6, 4))
    elapsed = [np.clip(time - b, 0, None) for b in bursts]
    ripple_wave = sum(1e-3 * (1 - np.exp(-e / 20e-9)) * np.exp(-e / 1e-6) for e in elapsed)
    response = ring(time, edges[0], 0.3e-3, first, 1.1e6) - ring(time, edges[1], 0.3e-3, second, 1.1e6)
    load_current = steps(time, edges, 49e-3, 50e-3, 100e-9)
    write_wave(run / "stability_heavy.dat", {
        "time": time, "v(vout)": 1.8 + ripple_wave + response, "v(lset)": load_current,
    })
    quiet_time = grid(14e-6, 40001)
    quiet_ripple = np.interp(quiet_time, time, ripple_wave)
    write_wave(run / "stability_heavy_quiet.dat", {
        "time": quiet_time, "v(vout)": 1.8 + quiet_ripple, "v(lset)": np.full_like(quiet_time, 49e-3),
    })
    assert stability_heavy.measure(run)["peak_ratio"] == pytest.approx(0.5, abs=0.05)


def test_clamp_ring_in_current(run):
    time = grid(20e-6)
    edge = 10e-6
    sense = 20e-6 + steps(time, [edge], 0, 30e-6, 100e-9) + ring(time, edge, 5e-6, 0.35, 2e6)
    write_wave(run / "clamp.dat", {
        "time": time, "i(vforce)": sense, "v(lset)": steps(time, [edge], 20e-3, 50e-3, 100e-9),
    })
    figures = clamp.measure(run)
    assert figures["ratio"] == pytest.approx(0.35, abs=0.04)
    assert figures["sense_after_step_ua"] == pytest.approx(50, rel=0.01)


def test_mismatch_sense_errors_with_sign(tmp_path):
    write_settle(tmp_path, vout_settled=1.803)
    time = grid(26.1e-6, 26101)
    load_current = steps(time, [1e-6], 10e-3, 50e-3, 1e-6)
    load_current = np.where(time > 13.7e-6, 50e-3 - 30e-3 * np.clip((time - 13.7e-6) / 1e-6, 0, 1), load_current)
    gain = np.where(time < 14.7e-6, 0.95, 1.1)
    # the two sense steps of the two sequences
    selected = np.where(((time > 10.1e-6) & (time < 13.6e-6)) | (time > 22.6e-6), 1.8, 0.0)
    write_wave(tmp_path / "mismatch.dat", {
        "time": time, "v(vout)": np.full_like(time, 1.79), "v(lset)": load_current,
        "i(vforce)": gain * load_current / 1000, "v(xldo.sel0)": selected, "v(xldo.sel1)": selected,
    })
    figures = mismatch.measure(tmp_path)
    assert figures["vout_10ma_v"] == pytest.approx(1.803)
    assert figures["sense_error_20ma_pct"] == pytest.approx(10, rel=1e-3)
    assert figures["sense_error_50ma_pct"] == pytest.approx(-5, rel=1e-3)


def test_mismatch_needs_the_sense_step(run):
    time = grid(60e-6, 6001)
    write_wave(run / "mismatch.dat", {
        "time": time, "v(vout)": np.full_like(time, 1.8), "v(lset)": np.full_like(time, 20e-3),
        "i(vforce)": np.full_like(time, 20e-6), "v(xldo.sel0)": np.zeros_like(time),
        "v(xldo.sel1)": np.zeros_like(time),
    })
    with pytest.raises(MeasureError, match="sense step"):
        mismatch.measure(run)


def write_startup(run, time, vout, enable_at, select=None, rail_ok=None, vpump=None):
    select = np.zeros_like(time) if select is None else select
    rail_ok = np.where(time > 20e-6, 3.3, 0.0) if rail_ok is None else rail_ok
    vpump = np.full_like(time, 4.9) if vpump is None else vpump
    write_wave(run / "startup.dat", {
        "time": time, "v(vout)": vout, "v(en)": np.where(time > enable_at, 1.8, 0.0),
        "v(xldo.sel0)": select, "v(xldo.sel1)": np.zeros_like(time), "v(tm_fail)": np.zeros_like(time),
        "v(xldo.vpump)": vpump, "v(xldo.xpump.f1)": np.where(time > 60e-6, 5.2, 3.3),
        "v(xldo.xpump.f2)": np.where(time > 90e-6, 5.3, 3.3), "v(vin)": np.full_like(time, 3.3),
        "v(xldo.rail_ok)": rail_ok,
    })


def test_startup_measures_against_the_settled_value(run):
    # overshoot to 1.850 V at 80 us that drains slowly, so the record's end is still high
    time = grid(182e-6, 18201)
    enable_at = 2e-6
    rise = np.clip((time - enable_at) / 78e-6, 0, 1) * 1.85
    vout = np.where(time < 80e-6, rise, 1.85 - 0.03e3 * (time - 80e-6))
    write_startup(run, time, vout, enable_at)
    with pytest.raises(MeasureError, match="outside the band"):
        startup.measure(run)


def test_startup_time(run):
    time = grid(182e-6, 18201)
    enable_at = 2e-6
    vout = 1.8 * np.clip((time - enable_at) / 100e-6, 0, 1)
    select = np.where((time > 150e-6) & (time < 151e-6), 0.4, 0.0)
    write_startup(run, time, vout, enable_at, select)
    figures = startup.measure(run)
    assert figures["settle_us"] == pytest.approx(98, abs=0.1)
    assert figures["select_peak_v"] == pytest.approx(0.4)
    assert figures["pump_peak_v"] == pytest.approx(5.3)
    assert figures["rail_ok_offset_v"] == pytest.approx(1.6)


def test_startup_rail_ok_offset_at_its_set(run):
    # VPUMP climbs 0.1 V/us from VIN at enable, so the offset at the set is read off the ramp
    time = grid(182e-6, 18201)
    enable_at = 2e-6
    vout = 1.8 * np.clip((time - enable_at) / 100e-6, 0, 1)
    vpump = 3.3 + np.clip((time - enable_at) * 1e5, 0, 1.6)
    for set_at, offset in ((5e-6, 0.3), (14e-6, 1.2)):
        write_startup(run, time, vout, enable_at, rail_ok=np.where(time >= set_at, 3.3, 0.0), vpump=vpump)
        figures = startup.measure(run)
        assert figures["rail_ok_offset_v"] == pytest.approx(offset, abs=0.011)
        assert figures["rail_ok_at_us"] == pytest.approx(1e6 * (set_at - enable_at), abs=0.02)


def test_startup_rail_ok_set_before_enable_fails(run):
    time = grid(182e-6, 18201)
    vout = 1.8 * np.clip((time - 2e-6) / 100e-6, 0, 1)
    write_startup(run, time, vout, 2e-6, rail_ok=np.full_like(time, 3.3))
    with pytest.raises(MeasureError, match="already set"):
        startup.measure(run)


def test_startup_rail_ok_never_set_fails(run):
    time = grid(182e-6, 18201)
    vout = 1.8 * np.clip((time - 2e-6) / 100e-6, 0, 1)
    write_startup(run, time, vout, 2e-6, rail_ok=np.zeros_like(time))
    with pytest.raises(MeasureError, match="never sets"):
        startup.measure(run)


def staircase(levels, length=10e-6, edge=0.2e-6, points_per_step=2001):
    """Supply plateaus of equal length with short edges between them."""
    times, values = [0.0], [levels[0]]
    for i, level in enumerate(levels[1:], 1):
        times += [i * length, i * length + edge]
        values += [levels[i - 1], level]
    stop = len(levels) * length
    times.append(stop)
    values.append(levels[-1])
    time = np.linspace(0, stop, points_per_step * len(levels))
    return time, np.interp(time, times, values)


def write_dropout(run, exit_peak=1.83, hold_offset=1.59, vb_ref=0.8):
    reference_time = grid(10e-6)
    write_wave(run / "dropout_reference.dat", {
        "time": reference_time, "v(vout)": np.full_like(reference_time, 1.8),
        "v(vin)": np.full_like(reference_time, 2.7), "v(xldo.vb)": np.full_like(reference_time, vb_ref),
    })
    levels = [2.15 - 0.025 * i for i in range(15)] + [2.7]
    time, supply = staircase(levels)
    # VOUT follows VIN less 100 mV once VIN is below 1.9 V, and the rail sits 1.6 V above VIN
    vout = np.minimum(1.8, supply - 0.1)
    exit_at = 15 * 10e-6
    vout = np.where(time > exit_at, 1.8 + (exit_peak - 1.8) * np.exp(-(time - exit_at - 0.5e-6) / 1e-6) * (time > exit_at + 0.5e-6), vout)
    vb = np.where(supply - 0.1 < 1.8, supply - 0.9, 0.8)
    write_wave(run / "dropout.dat", {
        "time": time, "v(vout)": vout, "v(vin)": supply, "v(supply)": supply,
        "v(xldo.vg)": supply + 1.4, "v(xldo.vpump)": supply + 1.6, "v(xldo.vb)": vb,
    })
    hold_time = grid(20e-6)
    write_wave(run / "dropout_hold.dat", {
        "time": hold_time, "v(vin)": np.full_like(hold_time, 1.85),
        "v(xldo.vpump)": np.full_like(hold_time, 1.85 + hold_offset),
    })


def test_dropout_point(run):
    write_dropout(run)
    figures = dropout.measure(run)
    # 2% below 1.8 V is 1.764 V, reached at VIN 1.864 V
    assert figures["dropout_mv"] == pytest.approx(100, abs=0.5)
    assert figures["pump_offset_v"] == pytest.approx(1.6, abs=1e-6)
    assert figures["gate_headroom_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["pump_offset_error_mv"] == pytest.approx(10, abs=0.1)
    assert figures["exit_peak_v"] == pytest.approx(1.83, abs=1e-3)
    # railed vb is VIN - 0.9 V, so its ceiling at 2.7 V is 1.8 V against 0.8 V
    assert figures["vb_headroom_v"] == pytest.approx(1.0, abs=1e-6)


def test_dropout_offset_error_sign(run):
    write_dropout(run, hold_offset=1.62)
    assert dropout.measure(run)["pump_offset_error_mv"] == pytest.approx(-20, abs=0.1)


def test_dropout_without_hold_fails(run):
    write_dropout(run)
    (run / "dropout_hold.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        dropout.measure(run)


def write_powerup(run, vout, reset, select=None, pump=None):
    time = grid(250e-6, 25001)
    zeros = np.zeros_like(time)
    write_wave(run / "powerup.dat", {
        "time": time, "v(vin)": np.clip(time / 100e-6, 0, 1) * 3.3, "v(vout)": vout(time),
        "v(xldo.rst_n)": reset(time), "v(xldo.sel0)": zeros if select is None else select(time),
        "v(xldo.sel1)": zeros, "v(tm_fail)": zeros,
        "v(xldo.vpump)": np.full_like(time, 4.9) if pump is None else pump(time),
        "v(xldo.xpump.f1)": zeros, "v(xldo.xpump.f2)": zeros,
    })


def powerup_vout(time):
    return 1.8 * np.clip((time - 100e-6) / 50e-6, 0, 1)


def test_powerup_settle_and_release(tmp_path):
    # VOUT reaches 1.764 V at 149 us, rst_n follows VOUT from 140 us
    write_powerup(tmp_path, powerup_vout, lambda time: np.where(time > 140e-6, powerup_vout(time), 0.0),
                  select=lambda time: np.where((time > 120e-6) & (time < 121e-6), 0.25, 0.0),
                  pump=lambda time: np.where(time > 130e-6, 5.4, 4.9))
    figures = powerup.measure(tmp_path)
    assert figures["settle_us"] == pytest.approx(49, abs=0.1)
    assert figures["release_fraction"] == pytest.approx(0.8, abs=0.005)
    assert figures["select_peak_v"] == pytest.approx(0.25)
    assert figures["pump_peak_v"] == pytest.approx(5.4)


def test_powerup_reset_extremes(tmp_path):
    # a spike to -0.4 V at the release and one 0.5 V above VOUT later
    def reset(time):
        level = np.where(time > 140e-6, powerup_vout(time), 0.0)
        level = np.where((time > 140e-6) & (time < 140.03e-6), -0.4, level)
        return np.where((time > 200e-6) & (time < 200.03e-6), 2.3, level)
    write_powerup(tmp_path, powerup_vout, reset)
    figures = powerup.measure(tmp_path)
    assert figures["reset_low_v"] == pytest.approx(-0.4)
    assert figures["reset_over_v"] == pytest.approx(0.5)


def test_powerup_reset_never_released_fails(tmp_path):
    write_powerup(tmp_path, powerup_vout, lambda time: np.zeros_like(time))
    with pytest.raises(MeasureError, match="never released"):
        powerup.measure(tmp_path)


def test_powerup_early_release_reads_low(tmp_path):
    # rst_n tied to VOUT from the start is released once VOUT passes the logic floor
    write_powerup(tmp_path, powerup_vout, powerup_vout)
    assert powerup.measure(tmp_path)["release_fraction"] < 0.15


def write_weak_pump(run, fail_level, reset_at=45e-6, rail_until=20e-6):
    time = grid(300e-6, 30001)
    vout = np.full_like(time, 1.8)
    write_wave(run / "weak_pump.dat", {
        "time": time, "v(vout)": vout, "v(xldo.vpump)": np.full_like(time, 4.6),
        "v(xldo.rail_ok)": np.full_like(time, 3.3), "v(xldo.rail_high)": np.where(time < rail_until, 1.8, 0.0),
        "v(xldo.rst_n)": np.where(time > reset_at, 1.8, 0.0),
        "v(tm_start)": np.where((time % 20e-6 > 10e-6) & (time > 30e-6), 1.8, 0.0),
        "v(tm_fail)": np.where(time > 250e-6, fail_level, 0.0),
    })


def test_weak_pump_fail_after_start(run):
    write_weak_pump(run, 1.8)
    figures = weak_pump.measure(run)
    assert figures["release_us"] == pytest.approx(45, abs=0.05)
    assert figures["test_start_us"] == pytest.approx(50, abs=0.05)
    assert figures["rail_high_peak_v"] == pytest.approx(0.0)
    assert figures["tm_fail_fraction"] == pytest.approx(1.0)


def test_weak_pump_half_level(run):
    write_weak_pump(run, 0.9, reset_at=-1.0, rail_until=40e-6)
    figures = weak_pump.measure(run)
    assert figures["test_start_us"] == pytest.approx(30, abs=0.05)
    assert figures["rail_high_peak_v"] == pytest.approx(1.8)
    assert figures["tm_fail_fraction"] == pytest.approx(0.5)


def test_bias_hv_ring(run):
    time = grid(20e-6)
    vb = 0.8 + 2e-3 * np.sin(2 * np.pi * 5.4e6 * time) + 1e-3 * time / 20e-6
    write_wave(run / "bias_hv.dat", {
        "time": time, "v(vout)": np.full_like(time, 1.782), "v(xldo.vb)": vb,
        "v(xldo.xbias.st)": np.full_like(time, 0.05),
    })
    figures = bias_hv.measure(run)
    assert figures["vb_pp_mv"] == pytest.approx(4.0, abs=0.1)
    assert figures["vout_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["start_node_max_v"] == pytest.approx(0.05)


def test_psrr_from_both_amplitudes(run):
    time = grid(60e-6, 60001)
    vin = 3.3 + 0.05 * np.sin(2 * np.pi * 100e3 * time)
    vout = 1.8 + 0.5e-3 * np.sin(2 * np.pi * 100e3 * time - 1.0) + 1e-3 * np.sin(2 * np.pi * 230e3 * time)
    write_wave(run / "psrr.dat", {"time": time, "v(vout)": vout, "v(vin)": vin})
    assert psrr.measure(run)["psrr_db"] == pytest.approx(40, abs=0.1)


def write_fb_step(run, ratio, stray_shift, select_from=2.5e-6):
    time = grid(18e-6, 36001)
    edge = 11e-6
    sel0 = np.where(time >= select_from, 1.8, 0.0)
    sel1 = np.zeros_like(time)
    precharge = np.where(time >= select_from, 2e-3 * np.exp(-np.clip(time - select_from, 0, None) / 2e-6), 0.0)
    quiet = 1.8 + precharge + 0.5e-3 * np.sin(2 * np.pi * 230e3 * time)
    load_current = steps(time, [edge], 49e-3, 50e-3, 100e-9)
    common = {"time": time, "v(lset)": load_current, "v(xldo.sel0)": sel0, "v(xldo.sel1)": sel1}
    write_wave(run / "fb_step_quiet.dat", {**common, "v(vout)": quiet, "v(lset)": np.full_like(time, 49e-3)})
    write_wave(run / "fb_step.dat", {**common, "v(vout)": quiet + ring(time, edge, 0.3e-3, ratio, 1.1e6)})
    stray = 1.8 + np.where(time >= select_from, stray_shift * (1 - np.exp(-np.clip(time - select_from, 0, None) / 1e-6)), 0.0)
    write_wave(run / "fb_stray.dat", {"time": time, "v(vout)": stray, "v(xldo.sel0)": sel0, "v(xldo.sel1)": sel1})


@pytest.mark.parametrize("ratio, shift", [(0.45, 15e-3), (0.15, -25e-3)])
def test_fb_step_ratio_and_stray_force(run, ratio, shift):
    write_fb_step(run, ratio, shift)
    figures = fb_step.measure(run)
    assert figures["peak_ratio"] == pytest.approx(ratio, abs=0.05)
    assert figures["stray_error_mv"] == pytest.approx(1e3 * abs(shift), rel=0.01)


def test_fb_step_needs_the_fb_select(run):
    write_fb_step(run, 0.3, 10e-3, select_from=20e-6)
    with pytest.raises(MeasureError, match="never starts"):
        fb_step.measure(run)


def test_fb_step_load_step_inside_the_fb_step(run):
    write_fb_step(run, 0.3, 10e-3, select_from=10e-6)
    with pytest.raises(MeasureError, match="not inside"):
        fb_step.measure(run)


def write_clock_stop(run, stop_length, droop, dip):
    time = grid(130e-6, 130001)
    start = 5e-6
    running = (time < start) | (time > start + stop_length)
    clock = np.where(running & (np.sin(2 * np.pi * 2e6 * time) > 0), 1.8, 0.0)
    stopped = (time >= start) & (time <= start + stop_length)
    vpump = 4.9 - droop * 1e3 * np.clip(time - start, 0, stop_length)
    vout = 1.8 - np.where(stopped, dip, 0.0)
    write_wave(run / "clock_stop.dat", {"time": time, "v(vout)": vout, "v(xldo.vpump)": vpump, "v(clk)": clock})


def test_clock_stop_droop_and_excursion(run):
    write_clock_stop(run, 100e-6, 5.0, 0.4e-3)
    figures = clock_stop.measure(run)
    assert figures["stop_us"] == pytest.approx(100, abs=0.5)
    assert figures["vpump_droop_mv_per_us"] == pytest.approx(5.0, rel=0.03)
    assert figures["vout_excursion_mv"] == pytest.approx(0.4, rel=0.01)


def test_clock_stop_needs_a_stop(run):
    write_clock_stop(run, 5e-6, 5.0, 0.4e-3)
    with pytest.raises(MeasureError, match="never stops"):
        clock_stop.measure(run)


def write_release(run, time, vout, release_at, gap):
    load_current = np.interp(time, [0, release_at, release_at + 1e-6, release_at + 1e-6 + gap, release_at + 2e-6 + gap, time[-1]],
                             [50e-3, 50e-3, 0, 0, 50e-3, 50e-3])
    write_wave(run / "load_release.dat", {"time": time, "v(vout)": vout, "v(lset)": load_current})


def test_release_back_in_band_and_return_dip(run):
    time = grid(153e-6, 15301)
    release_at, gap = 3e-6, 100e-6
    # 50 mV above nominal at the release, decaying to 1.8 V with 10 us, then a 60 mV dip at the return
    elapsed = np.clip(time - release_at, 0, None)
    vout = 1.8 + np.where(time > release_at, 0.05 * np.exp(-elapsed / 10e-6), 0.0)
    vout -= 0.06 * np.exp(-((time - 106e-6) / 1e-6) ** 2)
    write_release(run, time, vout, release_at, gap)
    figures = load_release.measure(run)
    assert figures["release_peak_v"] == pytest.approx(1.85, abs=1e-4)
    assert figures["release_back_us"] == pytest.approx(10e-6 * np.log(0.05 / 0.036) * 1e6, abs=0.1)
    assert figures["return_min_v"] == pytest.approx(1.74, abs=1e-3)


def test_release_outside_band_at_the_return_reads_the_gap(run):
    time = grid(153e-6, 15301)
    release_at, gap = 3e-6, 100e-6
    vout = np.where(time > release_at + 2e-6, 1.84, 1.8)
    write_release(run, time, vout, release_at, gap)
    assert load_release.measure(run)["release_back_us"] == pytest.approx(1e6 * gap + 0.99, abs=0.05)


def test_release_needs_the_return_step(run):
    time = grid(153e-6, 15301)
    load_current = np.where(time < 3e-6, 50e-3, 0.0)
    write_wave(run / "load_release.dat", {"time": time, "v(vout)": np.full_like(time, 1.8), "v(lset)": load_current})
    with pytest.raises(MeasureError, match="never rises"):
        load_release.measure(run)


def test_restart_time_from_en_rising(run):
    time = grid(185e-6, 18501)
    off_at, on_at = 5e-6, 25e-6
    enable = np.where((time > off_at) & (time < on_at), 0.0, 1.8)
    # VOUT falls to 1.0 V and climbs back linearly in 50 us, so it enters 2% of 1.8 V at 47.75 us
    vout = np.interp(time, [0, off_at, on_at, on_at + 50e-6, 185e-6], [1.8, 1.8, 1.0, 1.8, 1.8])
    write_wave(run / "restart.dat", {"time": time, "v(vout)": vout, "v(en)": enable})
    figures = restart.measure(run)
    assert figures["restart_us"] == pytest.approx(47.75, abs=0.1)
    assert figures["restart_min_v"] == pytest.approx(1.0, abs=1e-3)
    assert figures["final_v"] == pytest.approx(1.8)


def test_restart_needs_en_to_return(run):
    time = grid(185e-6, 18501)
    write_wave(run / "restart.dat", {"time": time, "v(vout)": np.full_like(time, 1.8), "v(en)": np.where(time > 5e-6, 0.0, 1.8)})
    with pytest.raises(MeasureError, match="never rises"):
        restart.measure(run)


def write_reenable(run, vout, reset=None, second=True, load_step=True, stop=400e-6):
    time = grid(stop, int(stop / 10e-9) + 1)
    enable = np.where((time > 5e-6) & (time < 25e-6), 0.0, 1.8)
    load_current = np.zeros_like(time)
    if second:
        enable = np.where((time > 215e-6) & (time < 235e-6), 0.0, enable)
        if load_step:
            load_current = np.interp(time, [0, 175e-6, 176e-6, 400e-6], [0, 0, 50e-3, 50e-3])
    write_wave(run / "reenable.dat", {
        "time": time, "v(vout)": vout(time), "v(en)": enable, "v(lset)": load_current,
        "v(xldo.rst_n)": vout(time) if reset is None else reset(time),
    })


def reenable_vout(time):
    # a 150 mV dip after the step, then 1 V lost in the second disable and back in 50 us
    return np.interp(time, [0, 175e-6, 180e-6, 200e-6, 215e-6, 235e-6, 285e-6, 400e-6],
                     [1.8, 1.8, 1.65, 1.79, 1.79, 0.79, 1.79, 1.79])


def test_reenable_step_and_recovery(run):
    write_reenable(run, reenable_vout)
    figures = reenable.measure(run)
    assert figures["step_min_v"] == pytest.approx(1.65, abs=1e-4)
    # the climb from 0.79 V reaches 1.764 V, 2% under 1.8 V, after 48.7 us
    assert figures["recovery_us"] == pytest.approx(48.7, abs=0.1)
    assert figures["final_v"] == pytest.approx(1.79, abs=1e-6)
    assert figures["return_min_v"] == pytest.approx(0.79, abs=1e-3)


def test_reenable_reset_extremes_both_ways(run):
    for low, high in ((-0.5, 0.2), (-0.1, 0.6)):
        def reset(time):
            level = np.where((time > 25.5e-6) & (time < 25.53e-6), low, reenable_vout(time))
            return np.where((time > 214e-6) & (time < 214.03e-6), 1.79 + high, level)
        write_reenable(run, reenable_vout, reset)
        figures = reenable.measure(run)
        assert figures["reset_low_v"] == pytest.approx(low)
        assert figures["reset_over_v"] == pytest.approx(high)


def test_reenable_one_disable_has_no_step_figure(run):
    def vout(time):
        return np.interp(time, [0, 5e-6, 25e-6, 60e-6, 400e-6], [1.8, 1.8, 1.6, 1.8, 1.8])
    write_reenable(run, vout, second=False)
    figures = reenable.measure(run)
    assert "step_min_v" not in figures
    assert figures["recovery_us"] == pytest.approx(35 * 0.164 / 0.2, abs=0.1)


def test_reenable_late_recovery_reads_the_record(run):
    # still outside the band when the record ends 150 us after en returns
    time_end = 25e-6 + 150e-6
    def vout(time):
        return np.interp(time, [0, 5e-6, 25e-6, 400e-6], [1.8, 1.8, 1.6, 1.6 + 0.2 * 375 / 400])
    write_reenable(run, vout, second=False)
    text = (run / "reenable.dat").read_text().splitlines()
    kept = [line for line in text[1:] if float(line.split()[0]) <= time_end]
    (run / "reenable.dat").write_text("\n".join([text[0]] + kept) + "\n")
    assert reenable.measure(run)["recovery_us"] == pytest.approx(150, abs=0.1)


def test_reenable_short_record_fails(run):
    def vout(time):
        return np.interp(time, [0, 5e-6, 25e-6, 400e-6], [1.8, 1.8, 1.6, 1.6])
    write_reenable(run, vout, second=False, stop=100e-6)
    with pytest.raises(MeasureError, match="before the limit"):
        reenable.measure(run)


def test_reenable_without_step_fails(run):
    write_reenable(run, reenable_vout, load_step=False)
    with pytest.raises(MeasureError, match="no load step"):
        reenable.measure(run)


def test_reenable_needs_en_to_return(run):
    time = grid(100e-6, 10001)
    write_wave(run / "reenable.dat", {"time": time, "v(vout)": np.full_like(time, 1.8), "v(en)": np.where(time > 5e-6, 0.0, 1.8),
                                      "v(lset)": np.zeros_like(time), "v(xldo.rst_n)": np.zeros_like(time)})
    with pytest.raises(MeasureError, match="does not fall and return"):
        reenable.measure(run)


def test_reenable_missing_column_fails(run):
    time = grid(100e-6, 101)
    write_wave(run / "reenable.dat", {"time": time, "v(vout)": np.full_like(time, 1.8), "v(en)": np.full_like(time, 1.8)})
    with pytest.raises(MeasureError, match="no column"):
        reenable.measure(run)


def test_recovery_after_step_reads_the_tail(run):
    time = grid(800e-6, 80001)
    step = 5e-6
    load_current = np.interp(time, [0, step, step + 1e-6, 800e-6], [1e-3, 1e-3, 50e-3, 50e-3])
    # 18 mV low after the step, recovering with 200 us, so inside 3.6 mV 200 ln 5 us after the step,
    # which is read from the middle of the load edge
    elapsed = np.clip(time - step, 0, None)
    vout = 1.8 - np.where(time > step, 0.018 * np.exp(-elapsed / 200e-6), 0.0)
    write_wave(run / "recovery_step.dat", {"time": time, "v(vout)": vout, "v(lset)": load_current})
    figures = recovery.after_step(run)
    assert figures["recovery_us"] == pytest.approx(200 * np.log(5) - 0.5, abs=0.1)
    assert figures["final_v"] == pytest.approx(1.8)


def test_recovery_after_start_against_the_settled_value(run):
    time = grid(800e-6, 80001)
    enable = np.where(time > 2e-6, 1.8, 0.0)
    # up in 100 us to 1.79 V, then 10 mV low recovering with 100 us to the settled 1.8 V
    elapsed = np.clip(time - 102e-6, 0, None)
    vout = np.where(time < 102e-6, 1.79 * np.clip((time - 2e-6) / 100e-6, 0, 1), 1.8 - 0.01 * np.exp(-elapsed / 100e-6))
    write_wave(run / "recovery_start.dat", {"time": time, "v(vout)": vout, "v(en)": enable})
    final_time = grid(20e-6)
    write_wave(run / "recovery_final.dat", {"time": final_time, "v(vout)": np.full_like(final_time, 1.8)})
    figures = recovery.after_start(run)
    assert figures["recovery_us"] == pytest.approx(100 + 100 * np.log(0.01 / 0.0036), abs=0.2)


def test_recovery_still_outside_at_the_end_fails(run):
    time = grid(800e-6, 80001)
    load_current = np.interp(time, [0, 5e-6, 6e-6, 800e-6], [1e-3, 1e-3, 50e-3, 50e-3])
    vout = np.where(time > 5e-6, 1.79, 1.8)
    write_wave(run / "recovery_step.dat", {"time": time, "v(vout)": vout, "v(lset)": load_current})
    with pytest.raises(MeasureError, match="outside the band"):
        recovery.after_step(run)


def write_rail_tap(run, precharge, tau, rail_stop=34.5e-6, stop=36e-6):
    time = grid(stop, 36001)
    fb_on = (time >= 2e-6) & (time < 18e-6)
    rail_on = (time >= 18.5e-6) & (time < rail_stop)
    tap = 0.9 + 0.004 * (((time / 2.5e-6) % 1) - 0.5)
    # ATEST holds the fb step's level and falls or rises to the tap with tau once the rail gate is on
    elapsed = np.clip(time - 18.5e-6, 0, None)
    atest = np.where(time < 18.5e-6, precharge, 0.9 + (precharge - 0.9) * np.exp(-elapsed / tau))
    write_wave(run / "rail_tap.dat", {
        "time": time, "v(atest)": atest, "v(xldo.rail_tap)": np.where(rail_on, atest, tap),
        "v(xldo.sel0)": np.where(fb_on, 1.8, 0.0), "v(xldo.sel1)": np.where(rail_on, 1.8, 0.0)})


@pytest.mark.parametrize("precharge", [1.2, 0.6])
def test_rail_tap_error_over_the_last_clock(run, precharge):
    tau = 3.7e-6
    write_rail_tap(run, precharge, tau)
    figures = rail_tap.measure(run)
    # the tap's sawtooth over the second half of the fb step, 10 to 18 us
    half = np.linspace(10e-6, 18e-6, 8001)
    settled = np.mean(0.9 + 0.004 * (((half / 2.5e-6) % 1) - 0.5))
    # the mean of the exponential tail over the step's last 0.5 us
    tail = (precharge - 0.9) * tau / 0.5e-6 * (np.exp(-15.5e-6 / tau) - np.exp(-16e-6 / tau))
    assert figures["error_mv"] == pytest.approx(1e3 * (tail + 0.9 - settled), rel=0.02)
    assert figures["tap_v"] == pytest.approx(settled, abs=1e-5)
    assert figures["settle_us"] == pytest.approx(1e6 * tau * np.log(0.3 / 0.009), abs=0.05)


def test_rail_tap_outside_one_percent_has_no_settle_time(run):
    write_rail_tap(run, 1.2, 8e-6)
    figures = rail_tap.measure(run)
    assert figures["error_mv"] == pytest.approx(1e3 * 0.3 * np.exp(-15.75e-6 / 8e-6), rel=0.02)
    assert "settle_us" not in figures


def test_rail_tap_needs_the_rail_step(run):
    write_rail_tap(run, 1.2, 3.7e-6, rail_stop=18e-6)
    with pytest.raises(MeasureError, match="never starts"):
        rail_tap.measure(run)


def test_rail_tap_record_must_outlast_the_rail_step(run):
    write_rail_tap(run, 1.2, 3.7e-6, rail_stop=37e-6)
    with pytest.raises(MeasureError, match="before the rail step has ended"):
        rail_tap.measure(run)


def test_rail_tap_needs_the_tap(run):
    time = grid(36e-6)
    write_wave(run / "rail_tap.dat", {"time": time, "v(atest)": time, "v(xldo.sel0)": time, "v(xldo.sel1)": time})
    with pytest.raises(MeasureError, match="no column v\\(xldo.rail_tap\\)"):
        rail_tap.measure(run)


def test_rail_tap_ignores_the_sense_edge_glitch(run):
    # sel0 rises one point before sel1 at the start of the sense step
    write_rail_tap(run, 1.2, 3.7e-6)
    wave = load(run / "rail_tap.dat", ["time", "v(atest)", "v(xldo.rail_tap)", "v(xldo.sel0)", "v(xldo.sel1)"])
    time = wave["time"]
    sel0 = np.where((time >= 2e-6) & (time < 18e-6) | (time >= 34.499e-6), 1.8, 0.0)
    sel1 = np.where((time >= 18.5e-6) & (time < 34.5e-6) | (time >= 34.5e-6 + 1e-9), 1.8, 0.0)
    write_wave(run / "rail_tap.dat", {"time": time, "v(atest)": wave["v(atest)"], "v(xldo.rail_tap)": wave["v(xldo.rail_tap)"],
                                      "v(xldo.sel0)": sel0, "v(xldo.sel1)": sel1})
    clean = rail_tap.measure(run)
    write_rail_tap(run, 1.2, 3.7e-6)
    # the glitch moves the rail step's end by 1 ns
    assert clean["error_mv"] == pytest.approx(rail_tap.measure(run)["error_mv"], rel=1e-3)


def write_low_vin(run, time, vout, ea_high=None):
    ea_high = np.zeros_like(time) if ea_high is None else ea_high
    write_wave(run / "low_vin.dat", {
        "time": time, "v(vout)": vout, "v(vin)": np.full_like(time, 2.0), "v(xldo.ea_high)": ea_high,
        "v(xldo.vb)": np.full_like(time, 0.8), "v(xldo.vset)": np.full_like(time, 0.79),
    })


def test_low_vin_limit_cycle(run):
    # 4 mV pp at 250 kHz, ea_high high for a quarter of each period from 8, 12, 16 and 20 us
    time = grid(20e-6)
    phase = (time * 250e3) % 1
    write_low_vin(run, time, 1.8 + 2e-3 * np.sin(2 * np.pi * 250e3 * time), np.where(phase < 0.25, 2.0, 0.0))
    figures = low_vin.measure(run)
    assert figures["vout_pp_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["ea_high_rises"] == pytest.approx(4)
    assert figures["vb_minus_vset_end_mv"] == pytest.approx(10.0)


def test_low_vin_quiet(run):
    time = grid(20e-6)
    write_low_vin(run, time, np.full_like(time, 1.7992))
    figures = low_vin.measure(run)
    assert figures["vout_pp_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vout_mean_v"] == pytest.approx(1.7992)
    assert figures["ea_high_rises"] == 0


def test_low_vin_short_record_fails(run):
    time = grid(10e-6)
    write_low_vin(run, time, np.full_like(time, 1.8))
    with pytest.raises(MeasureError, match="under the 15 us"):
        low_vin.measure(run)


def test_low_vin_missing_column_fails(run):
    time = grid(20e-6)
    write_wave(run / "low_vin.dat", {"time": time, "v(vout)": np.full_like(time, 1.8)})
    with pytest.raises(MeasureError, match="no column"):
        low_vin.measure(run)
