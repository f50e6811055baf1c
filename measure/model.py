import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure import metrics
from measure import startup as startup_bench
from measure import undershoot as transistor_bench
from measure.waveform import MeasureError, load, main, read_named

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "alyservoldo.sv", ROOT / "rtl" / "ldo_seq.sv"]

# the same simulator settings as signoff's own runs, which a command bench does not get
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

SIMULATION_MINUTES = 10
EA_FIT_TOP = 5e6
LIGHT_LOAD = 1e-3
HEAVY_LOAD = 50e-3
NO_LOAD = 30e-6
SERVO_WINDOW = 0.02
SETTLE_PASS_NS = 20000
SETTLE_LIMIT = 10
START_WAIT_NS = 50000
BEFORE_NS = 3000
RECORD_NS = 15000
CLOCK_PERIOD = 500e-9
RESERVOIR = 400e-12
READY_SHARE = 0.9
START_BAND = 0.02
START_HELD = 10e-6
START_RECORD_NS = 250000
DISCHARGE_ONSET = 20e-6
DISCHARGE_MIDDLE = 1e-3
# the start-up load folds to zero below this VOUT, as a real load does
FOLD_KNEE = 0.3

BIAS = """vsupply vin 0 {vdd}
vreference reference 0 1.2
rreference reference vref 10k
ven en 0 {vlogic}
xbias vin 0 vref en enable enable_b ib_ea ib_servo ib_pump ib_clamp ldo_bias
"""

EA_DECK = BIAS + """vsense sense 0 dc 1.8 ac 1 pwl(0 1.5 20u 2.1)
vout vout 0 1.8
xea vin 0 sense vref enable ib_ea vb vset ea_high fb_tap 0 ldo_ea
vgate gate_bias 0 2.5
rgate gate_bias vg 1g
xcore vin 0 vout vg vb isns ib_clamp enable ldo_core
.control
set wr_singlescale
set wr_vecnames
op
let vb_op = v(vb)
let vset_op = v(vset)
echo ea_vb $&vb_op > ea_op.txt
echo ea_vset $&vset_op >> ea_op.txt
ac dec 20 1k 20meg
let gain = v(vb) / v(xea.fb)
let gain_real = real(gain)
let gain_imag = imag(gain)
wrdata ea_ac.dat gain_real gain_imag
* a slow ramp, because dc steps through the ea_high detector fail to converge
tran 20n 20u
let fb = v(xea.fb)
let sense_current = -i(vsense)
wrdata ea_ramp.dat fb v(sense) v(vb) v(ea_high) sense_current
.endc
.end
"""

CORE_DECK = """vsupply vin 0 {vdd}
vout vout 0 1.8
iclamp vin ib_clamp 2u
vgate gate 0 2.5
rgate gate vg 1g
xcore vin 0 vout vg vb isns ib_clamp vin ldo_core
vbottom vb 0 dc 0.8 ac 1
.control
set wr_singlescale
set wr_vecnames
dc vgate 1.8 3.6 2m
let pass_current = i(vout)
wrdata core_dc.dat pass_current
meas dc vg_light when pass_current=<light>
meas dc vg_heavy when pass_current=<heavy>
set light = "$&vg_light"
set heavy = "$&vg_heavy"

* gate shares of vb, VOUT and VIN at the heavy load, and C_off from vb's current
alter vgate = $heavy
ac lin 1 100k 100k
let bottom_share = real(v(vg))
let offset_capacitance = abs(imag(i(vbottom))) / (2 * pi * 100k * (1 - bottom_share))
echo core_bottom_share $&bottom_share > core_ac.txt
echo core_offset_capacitance $&offset_capacitance >> core_ac.txt
alter vbottom acmag = 0
alter vout acmag = 1
ac lin 1 100k 100k
let source_share = real(v(vg))
echo core_source_share $&source_share >> core_ac.txt
.endc
.end
"""

SERVO_DECK = BIAS + """vpump vpump 0 {vdd + 1.6}
vout vout 0 1.8
vset vset 0 <vset>
vb vb 0 <vb>
vgate vg 0 3.0
xservo vin 0 vref vpump vout enable ib_servo vb vset 0 <rail_ok> vg started started_n rst_n ldo_servo
<pump>
iea vin ib_ea 4u
iclamp vin ib_clamp 2u
.control
set wr_singlescale
set wr_vecnames
<analysis>
.endc
.end
"""

PUMP_DECK = """.options klu
vsupply supply 0 {vdd}
rsupply supply vin 0.1
cin vin 0 1u
vreference reference 0 1.2
rreference reference vref 10k
ven en_drive 0 pwl(0 0 1u 0 1.005u {vlogic})
ren en_drive en 1k
vclock clock_drive 0 pulse(0 {vlogic} 100n 5n 5n 245n 500n)
rclock clock_drive clk 1k
xbias vin 0 vref en enable enable_b ib_ea ib_servo ib_pump ib_clamp ldo_bias
vout vout 0 1.8
vset vset 0 <vset>
vb vb 0 <vb>
vgate vg 0 3.0
xservo vin 0 vref vpump vout enable ib_servo vb vset 0 rail_ok vg started started_n rst_n ldo_servo
xpump vin 0 vout vref clk enable ib_pump vpump rail_ok rail_high rail_tap 0 ldo_pump
iea vin ib_ea 4u
iclamp vin ib_clamp 2u
.control
set wr_singlescale
set wr_vecnames
save v(vpump) v(vin) v(rail_ok) v(enable) v(en)
tran 5n <length>
wrdata pump_tran.dat v(vpump) v(vin) v(rail_ok) v(enable) v(en)
.endc
.end
"""
PUMP_LENGTH = 35e-6


def fill(template, **values):
    """Put values into a deck's <name> fields, and fail on any field left empty."""
    for name, value in values.items():
        template = template.replace(f"<{name}>", f"{value:.6g}" if isinstance(value, float) else str(value))
    left = re.findall(r"<[a-z_]+>", template)
    if left:
        raise MeasureError(f"deck fields {', '.join(left)} have no value")
    return template


def spice_deck(title, body):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def expand_root(text, folder):
    """Copy each $ROOT include into the run folder with $ROOT filled in, and point the deck at the copy."""

    def local_copy(match):
        source = ROOT / match.group(1)
        if not source.is_file():
            raise MeasureError(f"{source}: included file is missing")
        target = folder / ("included_" + match.group(1).replace("/", "_"))
        target.write_text(expand_root(source.read_text(), folder))
        return f".include {target}"

    text = re.sub(r"^\.include\s+\$ROOT/(\S+)", local_copy, text, flags=re.MULTILINE)
    return text.replace("$ROOT", str(ROOT))


def run_spice(folder, name, text):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=60 * SIMULATION_MINUTES,
        )
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past {SIMULATION_MINUTES} minutes") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit code {result.returncode}"
        raise MeasureError(f"{name}: ngspice failed ({first.strip()})")
    return log


def columns(path):
    """Numeric columns of a wrdata file, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    return load(path, lines[0].split())


def ea_response(frequency, gain, top=EA_FIT_TOP):
    """Fit vb/fb = -A / (1 + s/(Q w0) + (s/w0)^2) below top, and return A, f0 and Q."""
    keep = frequency <= top
    if np.count_nonzero(keep) < 5:
        raise MeasureError("too few points of the EA response below the fit's top frequency")
    frequency, gain = frequency[keep], gain[keep]
    if np.real(gain[0]) >= 0:
        raise MeasureError("EA gain from fb to vb is not inverting at low frequency")

    def shape(parameters):
        amplitude, natural, damping = np.exp(parameters)
        s = 1j * frequency / natural
        return -amplitude / (1 + s / damping + s * s)

    def residual(parameters):
        error = (shape(parameters) - gain) / np.abs(gain)
        return np.concatenate([error.real, error.imag])

    start = np.log([abs(gain[0]), frequency[np.argmin(np.abs(np.abs(gain) - 0.7 * abs(gain[0])))], 0.7])
    fit = least_squares(residual, start)
    if not fit.success or np.max(np.abs(residual(fit.x))) > 0.15:
        raise MeasureError("EA response does not fit a gain with one pole pair within 15%")
    amplitude, natural, damping = np.exp(fit.x)
    return {"ea_gain": amplitude, "ea_natural": natural, "ea_damping": damping}


def ea_swing(fb, vb, ea_high, vin):
    """Ceiling below VIN, floor, and the margin below the ceiling at which ea_high trips."""
    order = np.argsort(fb)
    fb, vb, ea_high = fb[order], vb[order], ea_high[order]
    ceiling, floor = vb.max(), vb.min()
    if ceiling - floor < 1.0:
        raise MeasureError(f"vb swings only {ceiling - floor:.3f} V over the fb sweep")
    high = ea_high > 0.5 * vin
    if high.all() or not high.any():
        raise MeasureError("ea_high does not trip over the fb sweep")
    trip = np.nonzero(~high)[0][0]
    return {
        "vb_ceiling_drop": vin - ceiling,
        "vb_floor": floor,
        "ea_high_margin": ceiling - 0.5 * (vb[trip - 1] + vb[trip]),
    }


def pass_current(parameters, gate):
    """Smooth square law with mobility reduction, as the model computes it."""
    threshold, gain, slope, reduction = parameters
    overdrive = 2 * slope * np.logaddexp(0, (gate - threshold) / (2 * slope))
    return 0.5 * gain * overdrive**2 / (1 + reduction * overdrive)


def pass_law(vgs, current, light=LIGHT_LOAD, heavy=HEAVY_LOAD, no_load=NO_LOAD):
    """Fit the follower's law to VGS and gm at the light and heavy loads, and give its VGS error at no load."""
    if np.any(np.diff(vgs) <= 0) or np.any(np.diff(current) <= 0):
        raise MeasureError("the pass array's current does not rise with its gate")
    if current.max() < heavy or current.min() > no_load:
        raise MeasureError("the gate sweep does not reach from no load to the heavy load")
    gm = np.gradient(current, vgs)
    points = [(level, np.interp(level, current, vgs), np.interp(level, current, gm)) for level in (light, heavy)]

    def unpack(values):
        return values[0], *np.exp(values[1:])

    def residual(values):
        parameters = unpack(values)
        errors = []
        for level, gate, transconductance in points:
            errors.append(np.log(pass_current(parameters, gate) / level))
            delta = 1e-4
            slope = (pass_current(parameters, gate + delta) - pass_current(parameters, gate - delta)) / (2 * delta)
            errors.append(slope / transconductance - 1)
        return errors

    # the fit finds a false minimum from some starts, so it keeps the best of a few
    gate_light = points[0][1]
    starts = [[gate_light + shift, np.log(gain), np.log(0.03), np.log(reduction)]
              for shift in (0.0, -0.1) for gain in (0.4, 1.0) for reduction in (0.1, 1.0)]
    fit = min((least_squares(residual, start) for start in starts), key=lambda result: result.cost)
    if not fit.success or np.max(np.abs(fit.fun)) > 0.01:
        raise MeasureError("the follower's law does not meet VGS and gm at both loads within 1%")
    threshold, gain, slope, reduction = unpack(fit.x)
    figures = {"pass_vth": threshold, "pass_k": gain, "pass_slope": slope, "pass_reduction": reduction}
    for name, (level, gate, transconductance) in zip(("light", "heavy"), points):
        figures[f"pass_vgs_{name}"] = gate
        figures[f"pass_gm_{name}"] = transconductance
    grid = np.linspace(0, 1, 2001)
    model_current = pass_current(unpack(fit.x), np.interp(grid, [0, 1], [vgs[0], vgs[-1]]))
    model_vgs = np.interp(no_load, model_current, np.interp(grid, [0, 1], [vgs[0], vgs[-1]]))
    figures["pass_vgs_error_no_load_mv"] = 1e3 * (model_vgs - np.interp(no_load, current, vgs))
    return figures


def servo_currents(difference, gate_current, window=SERVO_WINDOW):
    """Servo transconductance and balance from the middle of the sweep, start path and sink from its ends."""
    middle = np.abs(difference) <= window
    if np.count_nonzero(middle) < 5:
        raise MeasureError("too few servo points near balance")
    slope, intercept = np.polyfit(difference[middle], gate_current[middle], 1)
    if slope <= 0:
        raise MeasureError(f"servo transconductance {slope:g} S is not positive")
    start, sink = gate_current.max(), -gate_current.min()
    if start < 1e-6 or sink < 1e-6:
        raise MeasureError("the start path or the gate sink did not turn on over the sweep")
    # a step short of each threshold, so the plateau holds the servo alone
    step = np.median(np.diff(difference))
    start_offset = difference[np.nonzero(gate_current > 0.5 * start)[0][0]] - step
    sink_threshold = -difference[np.nonzero(gate_current < -0.5 * sink)[0][-1]] - step
    return {
        "servo_gm": slope,
        "servo_offset": -intercept / slope,
        "servo_current_max": np.max(np.abs(gate_current[(difference > -sink_threshold) & (difference < start_offset)])),
        "start_current": start,
        "start_offset": start_offset,
        "sink_current": sink,
        "sink_threshold": sink_threshold,
    }


def gate_floor(overdrive, gate_current):
    """Centre and width of the logistic through which the sink fades as the gate nears its floor."""
    sink = -gate_current
    full = sink.max()
    if full < 1e-6 or sink[np.argmax(overdrive)] < 0.9 * full:
        raise MeasureError("the gate sink does not reach its full current over the sweep")
    order = np.argsort(overdrive)
    overdrive, fraction = overdrive[order], sink[order] / full
    if fraction[0] > 0.1:
        raise MeasureError("the gate sink does not fade below 10% over the sweep")
    levels = [overdrive[np.nonzero(fraction >= level)[0][0]] for level in (0.1, 0.5, 0.9)]
    return {"gate_floor_offset": levels[1], "gate_floor_width": (levels[2] - levels[0]) / (2 * np.log(9))}


def start_floor(overdrive, gate_low, vin):
    """Gate height above VOUT below which the start path runs, where gate_low falls as the gate rises."""
    order = np.argsort(overdrive)
    overdrive, low = overdrive[order], gate_low[order] > 0.5 * vin
    if not low[0] or low[-1]:
        raise MeasureError("gate_low does not fall over the gate sweep")
    return {"start_floor_offset": overdrive[np.nonzero(~low)[0][0]]}


def discharge(vout, vb, vset, current, quiet=1.75, onset=DISCHARGE_ONSET, middle=DISCHARGE_MIDDLE):
    """Centre and width, in vset - vb, of the logistic that the output discharge follows above the divider's current.

    The logistic's top keeps its design value of twice the middle current, and
    passes through the onset and middle currents.
    """
    keep = vout <= quiet
    if np.count_nonzero(keep) < 5:
        raise MeasureError("too few ramp points below the discharge")
    slope, offset = np.polyfit(vout[keep], current[keep], 1)
    extra = current - (offset + slope * vout)
    below = vset - vb
    order = np.argsort(below)
    below, extra = below[order], extra[order]
    if extra.max() < middle:
        raise MeasureError("the output discharge does not reach its middle current over the VOUT ramp")
    low = below[np.nonzero(extra >= onset)[0][0]]
    centre = below[np.nonzero(extra >= middle)[0][0]]
    width = (centre - low) / np.log(2 * middle / onset - 1)
    if width <= 0:
        raise MeasureError("the output discharge does not rise as vb falls")
    return {"discharge_center": centre, "discharge_width": width}


def pump_fraction(ready, offset, vin, quiescent, share=READY_SHARE, half_period=CLOCK_PERIOD / 2, reservoir=RESERVOIR):
    """Share of 2 VIN - VPUMP that one packet adds, so that the model's rail, drained by its quiescent load,
    reaches share of its offset after ready."""
    drain = quiescent * half_period / reservoir
    target = share * offset

    def packets(fraction):
        rise = 0.0
        for count in range(1, 100000):
            rise += fraction * (vin - rise) - drain
            if rise >= target:
                return count
            if rise < 0:
                return None
        return None

    wanted = ready / half_period
    low, high = 1e-5, 0.5
    if packets(high) is None or packets(high) > wanted:
        raise MeasureError(f"no packet size lifts the model's rail to {target:.3f} V within {1e6 * ready:.2f} us")
    for _ in range(60):
        middle = 0.5 * (low + high)
        count = packets(middle)
        if count is None or count > wanted:
            low = middle
        else:
            high = middle
    return high


def pump_start(time, vpump, vin, rail_ok, enable, en, share=READY_SHARE):
    """Delay from en to enable, from enable to the rail at share of its settled offset, and the rail at rail_ok."""
    level = 0.5 * vin.max()
    en_at = metrics.first_rise(time, en, 0.5 * en.max())
    enable_at = metrics.first_rise(time, enable, level)
    ready_at = metrics.first_rise(time, rail_ok, level)
    end = time[-1]
    offset = metrics.average(time, vpump - vin, end - 5e-6, end)
    after = time >= enable_at
    rail_at = metrics.first_rise(time[after], (vpump - vin)[after], share * offset)
    return {
        "enable_delay": enable_at - en_at,
        "pump_ready": rail_at - enable_at,
        "rail_ok_delay": ready_at - enable_at,
        "rail_ok_level": np.interp(ready_at, time, vpump - vin),
        "vpump_offset": offset,
    }


def load_ramp(start, stop, edge_ns=1000):
    """SystemVerilog lines that move the bench's load linearly in 1 ns steps."""
    return (
        f"repeat ({edge_ns}) #1 u_ldo.iload = u_ldo.iload + {(stop - start) / edge_ns:.9g};\n"
        f"      u_ldo.iload = {stop:.9g};"
    )


UNDERSHOOT_EXPERIMENT = f"""file = $fopen("model_undershoot.dat", "w");
    $fdisplay(file, "time v(vout) iload v(vb)");
    fork
      begin
        #<before>;
        {load_ramp(LIGHT_LOAD, HEAVY_LOAD)}
      end
      repeat (<samples>) begin
        $fdisplay(file, "%.6e %.9f %.9e %.9f", $realtime * 1e-9, vout, u_ldo.iload, u_ldo.vb);
        #5;
      end
    join
    $fclose(file);"""


# en rises once the model's VPUMP has relaxed to VIN, as the transistors' does
# through the bleed before their record starts
START_EXPERIMENT = f"""file = $fopen("model_start.dat", "w");
    $fdisplay(file, "time v(vout) v(en)");
    fork
      #{START_WAIT_NS} en = 1'b1;
      repeat ({START_RECORD_NS // 10}) begin
        u_ldo.iload = <load> * (vout > {FOLD_KNEE} ? 1.0 : vout > 0.0 ? vout / {FOLD_KNEE} : 0.0);
        $fdisplay(file, "%.6e %.9f %0d", $realtime * 1e-9, vout, en);
        #10;
      end
    join
    $fclose(file);"""


def start_time(path, held=START_HELD):
    """Time from en rising until VOUT stays within the band of 1.8 V, once it has held there for held."""
    wave = load(path, ["time", "v(vout)", "v(en)"])
    time, vout = wave["time"], wave["v(vout)"]
    start = metrics.first_rise(time, wave["v(en)"], 0.5 * wave["v(en)"].max())
    settled = metrics.settle_time(time, vout, start, 1.8, START_BAND)
    if time[-1] - (start + settled) < held:
        raise MeasureError(f"{path.name}: VOUT held the band for under {1e6 * held:.0f} us at the record's end")
    return settled


SETTLE = f"""    #1000 en = 1'b1;
    wait (u_ldo.rst_n === 1'b1);
    #{START_WAIT_NS};

    passes = 0;
    settle_pass;
    while (passes < {SETTLE_LIMIT} && (residual > 2e-3 || residual < -2e-3)) begin
      u_ldo.vg = u_ldo.vg + share * residual;
      passes = passes + 1;
      settle_pass;
    end
    file = $fopen("model_settle.txt", "w");
    $fdisplay(file, "settled %0d", (residual <= 2e-3 && residual >= -2e-3));
    $fdisplay(file, "passes %0d", passes);
    $fdisplay(file, "residual %.6e", residual);
    $fdisplay(file, "vout_settled %.6f", vout);
    $fclose(file);
"""


def model_bench(parameters, corner, load=LIGHT_LOAD, experiment=None, settle=True):
    overrides = ",\n      ".join(f".{name}({value:.9g})" for name, value in parameters.items())
    if experiment is None:
        experiment = fill(UNDERSHOOT_EXPERIMENT, before=BEFORE_NS, samples=RECORD_NS // 5)
    return f"""`timescale 1ns / 1ps
module model_bench;
  real vin = {corner['vdd']:.6g};
  real vss = 0.0;
  real vref = 1.2;
  real vout, atest;
  logic en = 1'b0, clk = 1'b0, tm_start = 1'b0, tm_fail;
  logic [7:0] tm_count = 8'd32;
  real residual, share, vb_sum;
  integer passes, samples, file;

  alyservoldo #(
      {overrides}
  ) u_ldo (.vin, .vss, .vref, .vout, .en, .clk, .tm_start, .tm_count, .atest, .tm_fail);

  always #250 clk = ~clk;

  // the correction moves C_off's charge, as the transistor bench does
  task automatic settle_pass;
    vb_sum = 0.0;
    samples = 0;
    repeat ({SETTLE_PASS_NS // 2}) #1;
    repeat ({SETTLE_PASS_NS // 2}) begin
      #1;
      vb_sum = vb_sum + u_ldo.vb;
      samples = samples + 1;
    end
    residual = vb_sum / samples - u_ldo.vset - u_ldo.servo_offset;
  endtask

  initial begin
    u_ldo.iload = {load:.9g};
    share = u_ldo.c_off / (u_ldo.c_off + u_ldo.c_gate_source + u_ldo.c_gate_drain);
{SETTLE if settle else ""}
    {experiment}
    $finish;
  end
endmodule
"""




def model_settle(folder):
    values = read_named(folder / "model_settle.txt", ("settled", "passes", "residual", "vout_settled"))
    if values["settled"] != 1:
        raise MeasureError(
            f"model's C_off correction did not converge in {values['passes']:.0f} passes "
            f"(vb {1e3 * values['residual']:.1f} mV from the servo's balance)"
        )
    return values


def model_undershoot(folder):
    wave = load(folder / "model_undershoot.dat", ["time", "v(vout)", "iload"])
    time, vout, current = wave["time"], wave["v(vout)"], wave["iload"]
    start = metrics.first_rise(time, current, 0.5 * (current.min() + current.max()))
    return 1e3 * metrics.undershoot(time, vout, start, time[-1], before=2e-6)


def run_model(folder, parameters, corner, load=LIGHT_LOAD, experiment=None, settle=True):
    """Compile and run the model bench, and return the correction's record where it settles first."""
    (folder / "model_bench.sv").write_text(model_bench(parameters, corner, load, experiment, settle))
    sources = [str(path) for path in MODEL_SOURCES] + ["model_bench.sv"]
    for command in (["iverilog", "-g2012", "-o", "model_bench.vvp", *sources], ["vvp", "-n", "model_bench.vvp"]):
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * SIMULATION_MINUTES)
        except FileNotFoundError:
            raise MeasureError(f"{command[0]} is not installed") from None
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{command[0]} ran past {SIMULATION_MINUTES} minutes") from None
        (folder / f"model_{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "error" in result.stderr.lower():
            raise MeasureError(f"{command[0]} failed, see model_{command[0]}.log")
    return model_settle(folder) if settle else None


def corner_values():
    try:
        return {"vdd": float(os.environ["SIGNOFF_VDD"]), "vlogic": float(os.environ["SIGNOFF_VLOGIC"])}
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD or SIGNOFF_VLOGIC is missing or not a number") from None


def block_parameters(folder, corner):
    vdd = corner["vdd"]
    figures = {}

    run_spice(folder, "ea", spice_deck("ea block", EA_DECK))
    response = columns(folder / "ea_ac.dat")
    figures.update(ea_response(response["frequency"], response["gain_real"] + 1j * response["gain_imag"]))
    sweep = columns(folder / "ea_ramp.dat")
    figures.update(ea_swing(sweep["fb"], sweep["v(vb)"], sweep["v(ea_high)"], vdd))
    balance = read_named(folder / "ea_op.txt", ("ea_vb", "ea_vset"))
    figures["vset"] = balance["ea_vset"]
    figures["vb_balance"] = balance["ea_vb"]
    figures["fb_ratio"] = np.polyfit(sweep["v(sense)"], sweep["fb"], 1)[0]
    figures.update(discharge(sweep["v(sense)"], sweep["v(vb)"], figures["vset"], sweep["sense_current"]))

    run_spice(folder, "core", spice_deck("core block", fill(CORE_DECK, light=LIGHT_LOAD, heavy=HEAVY_LOAD)))
    gate = columns(folder / "core_dc.dat")
    figures.update(pass_law(gate["v-sweep"] - 1.8, gate["pass_current"]))
    shares = read_named(folder / "core_ac.txt", ("core_bottom_share", "core_source_share", "core_offset_capacitance"))
    total = shares["core_offset_capacitance"] / shares["core_bottom_share"]
    figures["c_off"] = shares["core_offset_capacitance"]
    figures["c_gate_source"] = shares["core_source_share"] * total
    figures["c_gate_drain"] = (1 - shares["core_bottom_share"] - shares["core_source_share"]) * total
    if figures["c_gate_drain"] < 0:
        raise MeasureError("the gate's shares of vb and VOUT add up to more than one")

    vset = figures["vset"]
    # the pump's latches make every dc step slow, so the sweep runs without it
    sweep = f"dc vb {vset - 0.3:.6f} {vset + 0.3:.6f} 5m\nlet gate_current = i(vgate)\n"
    sweep += f"let vb_minus_vset = v(vb) - {vset:.6f}\nwrdata servo_dc.dat vb_minus_vset gate_current"
    run_spice(folder, "servo", spice_deck("servo block", fill(SERVO_DECK, vset=vset, vb=vset, rail_ok="vin", pump="", analysis=sweep)))
    draw = "op\nlet draw = i(vpump)\necho servo_pump_draw $&draw > servo_op.txt"
    pump = "xpump vin 0 vout vref 0 enable ib_pump vpump rail_ok rail_high rail_tap 0 ldo_pump"
    run_spice(folder, "servo_draw", spice_deck("servo and pump draw on VPUMP", fill(SERVO_DECK, vset=vset, vb=vset, rail_ok="vin", pump=pump, analysis=draw)))
    currents = columns(folder / "servo_dc.dat")
    figures.update(servo_currents(currents["vb_minus_vset"], currents["gate_current"]))
    # The gate sink with vb well below vset, against the gate's height above
    # VOUT. rail_ok is low, so the start path stays off below its floor and
    # the sink's fade is seen alone.
    sweep = "dc vgate 1.9 3.3 10m\nlet overdrive = v(vg) - 1.8\nlet gate_current = i(vgate)\n"
    sweep += "let gate_low = v(xservo.gate_low)\nwrdata servo_floor.dat overdrive gate_current gate_low"
    run_spice(folder, "servo_floor", spice_deck("servo gate floor", fill(SERVO_DECK, vset=vset, vb=vset - 0.3, rail_ok="0", pump="", analysis=sweep)))
    floor = columns(folder / "servo_floor.dat")
    figures.update(gate_floor(floor["overdrive"], floor["gate_current"]))
    figures.update(start_floor(floor["overdrive"], floor["gate_low"], vdd))
    draw = read_named(folder / "servo_op.txt", ("servo_pump_draw",))
    figures["pump_quiescent"] = abs(draw["servo_pump_draw"])

    run_spice(folder, "pump", spice_deck("pump block", fill(PUMP_DECK, vset=vset, vb=vset, length=PUMP_LENGTH)))
    rail = columns(folder / "pump_tran.dat")
    figures.update(pump_start(rail["time"], rail["v(vpump)"], rail["v(vin)"], rail["v(rail_ok)"], rail["v(enable)"], rail["v(en)"]))
    figures["pump_fraction"] = pump_fraction(figures["pump_ready"], figures["vpump_offset"], vdd, figures["pump_quiescent"])
    return figures


MODEL_PARAMETERS = (
    "fb_ratio", "ea_gain", "ea_natural", "ea_damping", "vb_balance", "vset", "vb_ceiling_drop", "vb_floor",
    "ea_high_margin", "c_off", "c_gate_source", "c_gate_drain", "servo_gm", "servo_offset", "servo_current_max",
    "start_current", "start_offset", "sink_current", "sink_threshold", "gate_floor_offset", "gate_floor_width",
    "start_floor_offset", "pass_vth", "pass_k", "pass_slope", "pass_reduction", "discharge_center", "discharge_width",
    "vpump_offset", "rail_ok_level", "pump_ready", "pump_fraction", "pump_quiescent", "enable_delay",
)


def transistor_undershoot(folder):
    deck = (ROOT / "benches" / "undershoot.sp").read_text()
    title, body = deck.split("\n", 1)
    run_spice(folder, "undershoot", spice_deck(title, expand_root(body, folder)))
    return transistor_bench.measure(folder)


def error_pct(model, transistors):
    if transistors <= 0:
        raise MeasureError(f"transistor undershoot {transistors:g} mV is not positive")
    return 100 * (model - transistors) / transistors


def load_value():
    try:
        return float(os.environ["SIGNOFF_ILOAD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_ILOAD is missing or not a number") from None


def transistor_startup(folder, load):
    """The start-up bench's own deck, run here so that the model meets the same record."""
    deck = (ROOT / "benches" / "startup.sp").read_text()
    title, body = deck.split("\n", 1)
    header = Path(os.environ.get("SIGNOFF_HEADER", "")).read_text() if os.environ.get("SIGNOFF_HEADER") else ""
    if not re.search(r"^\.param\s+iload\s*=", header, re.MULTILINE | re.IGNORECASE):
        body = f".param iload = {load:.9g}\n" + body
    run_spice(folder, "startup", spice_deck(title, expand_root(body, folder)))
    return startup_bench.measure(folder)


def prepare(folder):
    """Block parameters at this corner, written into the run folder as the model takes them."""
    corner = corner_values()
    figures = block_parameters(folder, corner)
    parameters = {name: figures[name] for name in MODEL_PARAMETERS}
    (folder / "model_parameters.txt").write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))
    figures["pump_ready_us"] = 1e6 * figures["pump_ready"]
    figures["rail_ok_delay_us"] = 1e6 * figures["rail_ok_delay"]
    return corner, parameters, figures


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(folder):
    corner, parameters, figures = prepare(folder)
    settle = run_model(folder, parameters, corner)
    model_mv = model_undershoot(folder)
    figures["model_passes"] = settle["passes"]
    figures["model_vout_settled_v"] = settle["vout_settled"]

    transistors = transistor_undershoot(folder)
    figures["undershoot_model_mv"] = model_mv
    figures["undershoot_transistors_mv"] = transistors["undershoot_mv"]
    figures["undershoot_error_pct"] = error_pct(model_mv, transistors["undershoot_mv"])
    figures["transistor_vb_minus_vset_mv"] = transistors["vb_minus_vset_mv"]
    figures["cpu_s"] = cpu_seconds()
    return figures


def measure_startup(folder):
    """The start-up bench's figures, and the model's start-up at the same corner and load against them."""
    load = load_value()
    figures = transistor_startup(folder, load)
    corner, parameters, _ = prepare(folder)
    run_model(folder, parameters, corner, load, fill(START_EXPERIMENT, load=load), settle=False)
    model_us = 1e6 * start_time(folder / "model_start.dat")
    transistors_us = 1e6 * start_time(folder / "startup.dat")
    figures["model_startup_us"] = model_us
    figures["transistor_startup_us"] = transistors_us
    figures["model_error_pct"] = 100 * (model_us - transistors_us) / transistors_us
    figures["cpu_s"] = cpu_seconds()
    return figures


if __name__ == "__main__":
    main(measure_startup if sys.argv[1:] == ["startup"] else measure)
