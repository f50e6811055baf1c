import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model, model_records, model_table
from measure.waveform import MeasureError
from tests.helpers import write_wave

CASES = Path(__file__).parent / "cases"


def pole_pair(frequency, gain, natural, damping):
    s = 1j * frequency / natural
    return -gain / (1 + s / damping + s * s)


def test_ea_response_known_pair():
    frequency = np.logspace(3, 7, 81)
    figures = model.ea_response(frequency, pole_pair(frequency, 24.0, 4.5e6, 0.68))
    assert figures["ea_gain"] == pytest.approx(24.0, rel=1e-3)
    assert figures["ea_natural"] == pytest.approx(4.5e6, rel=1e-3)
    assert figures["ea_damping"] == pytest.approx(0.68, rel=1e-3)


def test_ea_response_non_inverting_fails():
    frequency = np.logspace(3, 7, 81)
    with pytest.raises(MeasureError, match="not inverting"):
        model.ea_response(frequency, -pole_pair(frequency, 24.0, 4.5e6, 0.68))


def test_ea_response_that_fits_no_pair_fails():
    frequency = np.logspace(3, 7, 81)
    gain = pole_pair(frequency, 24.0, 4.5e6, 0.68) / (1 + 1j * frequency / 1e6) ** 3
    with pytest.raises(MeasureError, match="does not fit"):
        model.ea_response(frequency, gain)


def ea_sweep(vin=3.3, ceiling=2.5, floor=0.02, trip=1.8):
    fb = np.linspace(1.0, 1.4, 401)
    vb = floor + (ceiling - floor) * 0.5 * (1 - np.tanh((fb - 1.2) / 0.01))
    ea_high = np.where(vb > trip, vin, 0.0)
    return fb, vb, ea_high


def test_ea_swing_known_levels_in_both_orders():
    fb, vb, ea_high = ea_sweep()
    for order in (slice(None), slice(None, None, -1)):
        figures = model.ea_swing(fb[order], vb[order], ea_high[order], 3.3)
        assert figures["vb_ceiling_drop"] == pytest.approx(0.8, abs=1e-3)
        assert figures["vb_floor"] == pytest.approx(0.02, abs=1e-3)
        assert figures["ea_high_margin"] == pytest.approx(0.7, abs=0.02)


def test_ea_swing_without_trip_fails():
    fb, vb, _ = ea_sweep()
    with pytest.raises(MeasureError, match="does not trip"):
        model.ea_swing(fb, vb, np.zeros_like(vb), 3.3)


def test_pass_law_known_device():
    known = (0.8, 0.7, 0.04, 0.75)
    vgs = np.linspace(0.0, 1.8, 1801)
    current = model.pass_current(known, vgs)
    figures = model.pass_law(vgs, current)
    assert figures["pass_vth"] == pytest.approx(0.8, abs=1e-3)
    assert figures["pass_k"] == pytest.approx(0.7, rel=1e-2)
    assert figures["pass_reduction"] == pytest.approx(0.75, rel=2e-2)
    assert figures["pass_vgs_heavy"] > figures["pass_vgs_light"]
    assert figures["pass_gm_heavy"] == pytest.approx(np.interp(0.05, current, np.gradient(current, vgs)), rel=1e-6)
    assert abs(figures["pass_vgs_error_no_load_mv"]) < 1.0


def test_pass_law_short_sweep_fails():
    vgs = np.linspace(0.0, 0.9, 901)
    with pytest.raises(MeasureError, match="does not reach"):
        model.pass_law(vgs, model.pass_current((0.8, 0.7, 0.04, 0.75), vgs))


def servo_sweep(gm=1e-6, offset=-0.003, limit=40e-9):
    difference = np.arange(-0.3, 0.3001, 0.005)
    current = limit * np.tanh(gm * (difference - offset) / limit)
    current = np.where(difference >= 0.0975, 9e-6, current)
    current = np.where(difference <= -0.2125, -7.5e-6, current)
    return difference, current


def test_servo_currents_known_answer():
    figures = model.servo_currents(*servo_sweep())
    assert figures["servo_gm"] == pytest.approx(1e-6, rel=0.1)
    assert figures["servo_offset"] == pytest.approx(-0.003, abs=1e-3)
    assert figures["servo_current_max"] == pytest.approx(40e-9, rel=0.05)
    assert figures["start_current"] == pytest.approx(9e-6)
    assert figures["sink_current"] == pytest.approx(7.5e-6)
    assert figures["start_offset"] == pytest.approx(0.095, abs=1e-3)
    assert figures["sink_threshold"] == pytest.approx(0.21, abs=1e-3)


def test_servo_with_reversed_sign_fails():
    difference, current = servo_sweep()
    with pytest.raises(MeasureError, match="not positive"):
        model.servo_currents(difference, -current)


def test_pump_start_known_delays():
    time = np.linspace(0, 50e-6, 50001)
    vin = np.full_like(time, 3.3)
    en = np.where(time > 1e-6, 1.8, 0.0)
    enable = np.where(time > 5e-6, 3.3, 0.0)
    rail_ok = np.where(time > 15e-6, 3.3, 0.0)
    vpump = vin + np.clip((time - 5e-6) / 10e-6, 0, None).clip(0, 1.6)
    figures = model.pump_start(time, vpump, vin, rail_ok, enable, en)
    assert figures["enable_delay"] == pytest.approx(4e-6, abs=2e-9)
    assert figures["pump_ready"] == pytest.approx(14.4e-6, abs=2e-9)
    assert figures["rail_ok_delay"] == pytest.approx(10e-6, abs=2e-9)
    assert figures["rail_ok_level"] == pytest.approx(1.0, abs=1e-3)
    assert figures["vpump_offset"] == pytest.approx(1.6, abs=1e-6)


def test_pump_that_never_reports_fails():
    time = np.linspace(0, 50e-6, 5001)
    vin = np.full_like(time, 3.3)
    high = np.where(time > 5e-6, 3.3, 0.0)
    with pytest.raises(MeasureError, match="never rises"):
        model.pump_start(time, vin + 1.0, vin, np.zeros_like(time), high, high)


def start_record(path, settle_at, end=120e-6):
    time = np.linspace(0, end, 12001)
    en = np.where(time > 2e-6, 1.8, 0.0)
    vout = 1.8 * np.clip((time - 2e-6) / (settle_at - 2e-6), 0, 1) ** 2
    write_wave(path, {"time": time, "v(vout)": vout, "v(en)": en})


def test_start_time_known_rise(tmp_path):
    # VOUT enters the 2% band where (t / T)^2 = 0.98
    start_record(tmp_path / "start.dat", 62e-6)
    assert model.start_time(tmp_path / "start.dat") == pytest.approx(60e-6 * np.sqrt(0.98), abs=0.02e-6)
    start_record(tmp_path / "start.dat", 32e-6)
    assert model.start_time(tmp_path / "start.dat") == pytest.approx(30e-6 * np.sqrt(0.98), abs=0.02e-6)


def test_start_time_that_has_not_held_fails(tmp_path):
    start_record(tmp_path / "start.dat", 115e-6)
    with pytest.raises(MeasureError, match="held the band"):
        model.start_time(tmp_path / "start.dat")


def test_start_time_garbled_record_fails(tmp_path):
    shutil.copy(CASES / "garbled.dat", tmp_path / "start.dat")
    with pytest.raises(MeasureError):
        model.start_time(tmp_path / "start.dat")


def test_error_pct_both_signs():
    assert model.error_pct(23.0, 20.0) == pytest.approx(15.0)
    assert model.error_pct(17.0, 20.0) == pytest.approx(-15.0)
    with pytest.raises(MeasureError, match="not positive"):
        model.error_pct(20.0, 0.0)


def test_model_undershoot_known_dip(tmp_path):
    time = np.arange(0, 15e-6, 5e-9)
    step = 3e-6
    load = np.interp(time, [0, step, step + 1e-6, 1], [1e-3, 1e-3, 50e-3, 50e-3])
    middle = step + 0.5e-6
    dip = np.where(time > middle, 0.025 * np.sin(np.pi * np.clip((time - middle) / 2e-6, 0, 1)), 0.0)
    write_wave(tmp_path / "model_undershoot.dat", {"time": time, "v(vout)": 1.8 - dip, "iload": load, "v(vb)": 0 * time})
    assert model.model_undershoot(tmp_path) == pytest.approx(25.0, rel=1e-3)


def test_model_settle_unconverged_fails(tmp_path):
    shutil.copy(CASES / "model_settle_unconverged.txt", tmp_path / "model_settle.txt")
    with pytest.raises(MeasureError, match="did not converge"):
        model.model_settle(tmp_path)


def test_model_settle_garbled_fails(tmp_path):
    shutil.copy(CASES / "model_settle_garbled.txt", tmp_path / "model_settle.txt")
    with pytest.raises(MeasureError, match="cannot read"):
        model.model_settle(tmp_path)


def test_model_settle_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        model.model_settle(tmp_path)


def test_fill_leaves_no_field():
    assert model.fill("vset vset 0 <vset>", vset=0.75) == "vset vset 0 0.75"
    with pytest.raises(MeasureError, match="no value"):
        model.fill("vb vb 0 <vset>\ntran 5n <length>", vset=0.75)


def test_expand_root_copies_includes(tmp_path):
    deck = model.expand_root(".include $ROOT/benches/fixture.sp\n.end\n", tmp_path)
    copy = tmp_path / "included_benches_fixture.sp"
    assert f".include {copy}" in deck
    assert "$ROOT" not in copy.read_text()
    with pytest.raises(MeasureError, match="missing"):
        model.expand_root(".include $ROOT/benches/none.sp\n", tmp_path)


def test_convergence_known_decay_from_both_sides():
    time = np.arange(0, 3e-3, 1e-6)
    for sign in (1, -1):
        figures = model_records.convergence_figures(time, sign * 0.08 * np.exp(-time / 400e-6))
        assert figures["largest_mv"] == pytest.approx(sign * 80.0)
        assert figures["time_constant_us"] == pytest.approx(400.0, rel=1e-3)
        assert figures["within_band_us"] == pytest.approx(400.0 * np.log(40), abs=1.5)


def test_convergence_still_outside_fails():
    time = np.arange(0, 3e-3, 1e-6)
    with pytest.raises(MeasureError, match="still"):
        model_records.convergence_figures(time, 0.08 * np.exp(-time / 4e-3))


def test_startup_known_settle():
    time = np.arange(0, 200e-6, 50e-9)
    en = np.where(time > 1e-6, 1.0, 0.0)
    vout = 1.8 * np.clip((time - 1e-6) / 60e-6, 0, 1)
    figures = model_records.startup_figures(time, vout, en, 1.8)
    assert figures["settle_us"] == pytest.approx(60 * 0.98, abs=0.1)


def test_gate_floor_known_logistic_in_both_orders():
    overdrive = np.arange(0.1, 1.5, 0.005)
    current = -17e-6 / (1 + np.exp(-(overdrive - 0.6) / 0.1))
    for order in (slice(None), slice(None, None, -1)):
        figures = model.gate_floor(overdrive[order], current[order])
        assert figures["gate_floor_offset"] == pytest.approx(0.6, abs=0.005)
        assert figures["gate_floor_width"] == pytest.approx(0.1, rel=0.03)


def test_gate_floor_reversed_sink_fails():
    overdrive = np.arange(0.1, 1.5, 0.005)
    with pytest.raises(MeasureError, match="does not reach"):
        model.gate_floor(overdrive, 17e-6 / (1 + np.exp(-(overdrive - 0.6) / 0.1)))


ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def corner_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith("."):
            name, value = line.rstrip(",").lstrip(".").rstrip(")").split("(")
            values[name] = float(value)
    return values


def test_parameter_file_round_trip(tmp_path):
    run = tmp_path / "runs" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "model_parameters.txt").write_text("ea_gain 26.5\npump_ready 9.5e-06\n")
    model_table.write_parameters(tmp_path / "runs", ["tt"], tmp_path / "corners")
    written = tmp_path / "corners" / "alyservoldo_tt.svh"
    assert written.read_text().splitlines()[0].startswith("// written by make model")
    assert corner_parameters(written) == {"ea_gain": 26.5, "pump_ready": 9.5e-06}


def test_parameter_file_garbled_fails(tmp_path):
    run = tmp_path / "runs" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "model_parameters.txt").write_text("ea_gain twenty\n")
    with pytest.raises(MeasureError, match="not a number"):
        model_table.write_parameters(tmp_path / "runs", ["tt"], tmp_path / "corners")


def test_typical_defaults_match_the_typical_corner_file():
    source = (ROOT / "model" / "alyservoldo.sv").read_text()
    for name, value in corner_parameters(ROOT / "model" / "corners" / "alyservoldo_tt.svh").items():
        default = re.search(rf"parameter real {name} = ([-+0-9.eE]+)", source)
        assert default, f"{name} has no default"
        assert float(default.group(1)) == pytest.approx(value, rel=2e-3), name


def test_corner_files_compile_into_an_instance(tmp_path):
    lines = ["module corners;", "  real vin = 3.3, vss = 0.0, vref = 1.2;",
             "  logic en = 1'b0, clk = 1'b0, tm_start = 1'b0;", "  logic [7:0] tm_count = 8'd32;"]
    for corner in CORNERS:
        lines += [f"  real vout_{corner}, atest_{corner};", f"  logic fail_{corner};", "  alyservoldo #(",
                  f'`include "alyservoldo_{corner}.svh"',
                  f"  ) u_{corner} (.vin, .vss, .vref, .vout(vout_{corner}), .en, .clk, .tm_start, .tm_count,",
                  f"      .atest(atest_{corner}), .tm_fail(fail_{corner}));"]
    lines.append("endmodule")
    (tmp_path / "corners.sv").write_text("\n".join(lines) + "\n")
    result = subprocess.run(
        ["iverilog", "-g2012", "-I", str(ROOT / "model" / "corners"), "-o", str(tmp_path / "corners.vvp"),
         str(ROOT / "model" / "alyservoldo.sv"), str(ROOT / "rtl" / "ldo_seq.sv"), str(tmp_path / "corners.sv")],
        capture_output=True, text=True)
    assert result.returncode == 0 and "error" not in result.stderr, result.stderr


def test_model_table_known_row(tmp_path):
    (tmp_path / "model" / "tt").mkdir(parents=True)
    figures = ("undershoot_model_mv = 21.9\nundershoot_transistors_mv = 21.1\nundershoot_error_pct = 3.8\n"
               "ea_gain = 26.6\npass_gm_heavy = 0.199\npump_ready_us = 9.1\n")
    (tmp_path / "model" / "tt" / "command.log").write_text(figures + "cpu_s = 73\n")
    row = model_table.table(tmp_path, ["tt"]).splitlines()[-1]
    assert row == "| tt | 21.90 | 21.10 | +3.8 | 26.60 | 0.199 | 9.10 | 73 |"
    (tmp_path / "model" / "tt" / "command.log").write_text(figures)
    with pytest.raises(MeasureError, match="no cpu_s"):
        model_table.table(tmp_path, ["tt"])


def test_start_floor_known_trip_in_both_orders():
    overdrive = np.linspace(0.1, 1.5, 141)
    gate_low = np.where(overdrive < 0.72, 3.3, 0.0)
    for order in (slice(None), slice(None, None, -1)):
        figures = model.start_floor(overdrive[order], gate_low[order], 3.3)
        assert figures["start_floor_offset"] == pytest.approx(0.72, abs=0.011)


def test_start_floor_that_never_trips_fails():
    overdrive = np.linspace(0.1, 1.5, 141)
    with pytest.raises(MeasureError, match="does not fall"):
        model.start_floor(overdrive, np.full_like(overdrive, 3.3), 3.3)


def test_discharge_known_logistic():
    vout = np.linspace(1.5, 2.1, 6001)
    vb = np.clip(0.75 - 30 * (vout - 1.8), 0.0, 2.4)
    centre, width = 0.23, 0.01
    current = vout / 60e3 + 2e-3 / (1 + np.exp((centre - (0.75 - vb)) / width))
    figures = model.discharge(vout[::-1], vb[::-1], 0.75, current[::-1])
    assert figures["discharge_center"] == pytest.approx(centre, abs=2e-3)
    assert figures["discharge_width"] == pytest.approx(width, rel=0.05)


def test_discharge_that_stays_off_fails():
    vout = np.linspace(1.5, 2.1, 601)
    with pytest.raises(MeasureError, match="middle current"):
        model.discharge(vout, np.full_like(vout, 0.75), 0.75, vout / 60e3)


def test_pump_fraction_without_load_meets_the_closed_form():
    fraction = model.pump_fraction(9.5e-6, 1.6, 3.3, 0.0)
    packets = 9.5e-6 / 250e-9
    assert fraction == pytest.approx(1 - (1 - 0.9 * 1.6 / 3.3) ** (1 / packets), rel=0.03)


def test_pump_fraction_grows_with_the_load():
    assert model.pump_fraction(9.5e-6, 1.6, 3.3, 12e-6) > 1.1 * model.pump_fraction(9.5e-6, 1.6, 3.3, 0.0)


def test_pump_fraction_out_of_reach_fails():
    with pytest.raises(MeasureError, match="no packet size"):
        model.pump_fraction(9.5e-6, 1.6, 3.3, 3e-3)
