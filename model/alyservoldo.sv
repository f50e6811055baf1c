`timescale 1ns / 1ps

// Real-number model of the regulator. The loop is integrated by explicit
// Euler steps of `step` seconds on an internal tick, every block reading the
// values of the step before.
//
// A bench sets or reads these variables of the instance hierarchically:
//   iload      load current on VOUT in A, default 0
//   pump_load  extra bench load on VPUMP in A, default 0, only to make the pump weak
//   vpump      pumped rail in V
//   rail_high  skip comparator's report into the sequencer
//   rst_n      sequencer reset, low until the started latch is set
//   isns       sense current in A, the pass current over 1000
//   u_seq      the sequencer rtl/ldo_seq.sv, so u_seq.sel and u_seq.tm_fail are its own
// ATEST gives fb in the fb step, VPUMP/5 in the rail step and the tester's
// forced 1 V in the sense step, and 0.0 while the mux is open.
module alyservoldo #(
    parameter real step = 1e-9,

    parameter real fb_ratio = 0.666506,
    parameter real divider_resistance = 60e3,
    parameter real ea_gain = 26.5974,
    parameter real ea_natural = 5.46909e+06,
    parameter real ea_damping = 0.635413,
    parameter real vb_balance = 0.750426,
    parameter real vset = 0.750426,
    parameter real vb_ceiling_drop = 0.819348,
    parameter real vb_floor = 0.00435873,
    parameter real ea_high_margin = 0.810394,

    parameter real c_off = 1.61364e-10,
    parameter real c_gate_source = 1.241e-11,
    parameter real c_gate_drain = 2.18909e-12,

    parameter real servo_gm = 3.42656e-07,
    parameter real servo_offset = -0.00116438,
    parameter real servo_current_max = 4.07416e-08,
    parameter real start_current = 8.54432e-06,
    parameter real start_offset = 0.1,
    parameter real start_headroom = 0.2,
    parameter real sink_current = 1.62379e-05,
    parameter real sink_threshold = 0.205,
    parameter real gate_floor_offset = 0.72,
    parameter real gate_floor_width = 0.0819215,
    parameter real start_floor_offset = 0.56,
    parameter real gate_off_resistance = 10e3,

    parameter real pass_vth = 0.814151,
    parameter real pass_k = 0.693202,
    parameter real pass_slope = 0.0407315,
    parameter real pass_reduction = 0.758006,
    parameter real c_out = 1e-6,
    parameter real esr = 20e-3,
    parameter real discharge_center = 0.343772,
    parameter real discharge_width = 0.00870302,
    parameter real discharge_max = 2e-3,

    parameter real vpump_offset = 1.61576,
    parameter real rail_ok_level = 1.34828,
    parameter real pump_ready = 9.50682e-06,
    parameter real pump_fraction = 0.0181778,
    parameter real pump_quiescent = 1.17235e-05,
    parameter real c_reservoir = 400e-12,
    parameter real diode_drop = 0.6,
    parameter real rail_timeout = 45e-6,
    parameter real clock_period = 500e-9,

    parameter real enable_delay = 3.8722e-06,
    parameter real bias_delay = 1e-6,
    parameter real lockout_rise = 2.4,
    parameter real lockout_fall = 1.65,
    parameter real vout_ok_fraction = 0.952
) (
    input  real        vin,
    input  real        vss,
    input  real        vref,
    output real        vout,
    input  logic       en,
    input  logic       clk,
    input  logic       tm_start,
    input  logic [7:0] tm_count,
    output real        atest,
    output logic       tm_fail
);

  real iload = 0.0;
  real pump_load = 0.0;
  real vpump = 0.0;
  real isns = 0.0;
  logic rail_high = 1'b0;
  logic rst_n = 1'b0;

  real vb = 0.0;
  real vg = 0.0;
  real vcap = 0.0;
  real ea_state = 0.0;
  real pass_current = 0.0;
  real gate_current = 0.0;
  real fb;
  real en_time = 0.0;
  real enable_time = 0.0;
  logic vin_ok = 1'b0;
  logic en_clean = 1'b0;
  logic enable = 1'b0;
  logic bias_ready = 1'b0;
  logic rail_ok = 1'b0;
  logic ea_high = 1'b0;
  logic started = 1'b0;
  logic pump_edge = 1'b0;
  logic [1:0] sel;

  logic tick = 1'b0;
  always #(step * 0.5e9) tick = ~tick;

  function automatic real smooth_overdrive(input real vgs);
    real x;
    x = (vgs - pass_vth) / (2.0 * pass_slope);
    if (x > 40.0) return vgs - pass_vth;
    if (x < -40.0) return 0.0;
    return 2.0 * pass_slope * $ln(1.0 + $exp(x));
  endfunction

  function automatic real follower_current(input real vgs, input real vds);
    real overdrive;
    overdrive = smooth_overdrive(vgs);
    if (vds <= 0.0) return 0.0;
    if (vds < overdrive) return pass_k * (overdrive * vds - 0.5 * vds * vds) / (1.0 + pass_reduction * overdrive);
    return 0.5 * pass_k * overdrive * overdrive / (1.0 + pass_reduction * overdrive);
  endfunction

  function automatic real clip(input real value, input real low, input real high);
    if (value < low) return low;
    if (value > high) return high;
    return value;
  endfunction

  // lock-out on vin
  always @(posedge tick) begin
    if (vin > lockout_rise) vin_ok <= 1'b1;
    else if (vin < lockout_fall) vin_ok <= 1'b0;
  end

  // en deglitch, both edges
  always @(posedge tick) begin
    if (en == en_clean) en_time <= 0.0;
    else if (en_time + step >= enable_delay) begin
      en_clean <= (en === 1'b1);
      en_time <= 0.0;
    end else en_time <= en_time + step;
  end

  // bias start
  always @(posedge tick) begin
    enable <= en_clean && vin_ok;
    if (!enable) enable_time <= 0.0;
    else enable_time <= enable_time + step;
    bias_ready <= enable && (enable_time >= bias_delay);
  end

  // charge pump, one packet on each clock edge while the rail is low
  always @(clk) pump_edge <= ~pump_edge;


  logic pump_edge_seen = 1'b0;
  always @(posedge tick) begin
    real drain;
    real next;
    drain = (pump_quiescent + pump_load + (gate_current > 0.0 ? gate_current : 0.0)) * step / c_reservoir;
    pump_edge_seen <= pump_edge;
    if (!enable) next = vpump + (vin - vpump) * step / 10e-6;
    else if (pump_edge != pump_edge_seen && !rail_high) next = vpump + pump_fraction * (2.0 * vin - vpump) - drain;
    else next = vpump - drain;

    // the stage's switches hold a heavily loaded rail within a diode drop of VIN
    vpump <= next > vin - diode_drop ? next : vin - diode_drop;
  end

  // skip comparator and rail_ok latch with its timer
  always @(posedge tick) begin
    rail_high <= enable && (vpump - vin >= vpump_offset);
    if (!enable) rail_ok <= 1'b0;
    else if (vpump - vin >= rail_ok_level || enable_time >= rail_timeout) rail_ok <= 1'b1;
  end

  // error amplifier and buffer, a pole pair clipped to the swing
  assign fb = vout * fb_ratio;

  real ea_slope = 0.0;
  always @(posedge tick) begin
    real target;
    real ceiling;
    real omega;
    real slope;
    real state;
    ceiling = vin - vb_ceiling_drop;
    // the output stage's gain falls toward the ceiling, which sets the tail of a start-up
    target = ea_gain * (vref - fb);
    if (target > 0.0 && ceiling > vb_balance)
      target = (ceiling - vb_balance) * $tanh(target / (ceiling - vb_balance));
    target = vb_balance + target;
    omega = 6.283185307 * ea_natural;
    slope = ea_slope + (omega * omega * (target - ea_state) - omega / ea_damping * ea_slope) * step;
    state = ea_state + slope * step;
    if (!bias_ready) begin
      state = vss;
      slope = 0.0;
    end else if (state > ceiling || state < vb_floor) begin
      state = clip(state, vb_floor, ceiling);
      slope = 0.0;
    end
    ea_state <= state;
    ea_slope <= slope;
    vb <= state;
    ea_high <= bias_ready && (state > ceiling - ea_high_margin);
  end

  // servo, start path and gate pull-down into vg
  always @(posedge tick) begin
    real servo;
    real start;
    real sink;
    real gate_floor;
    servo = servo_current_max * $tanh(servo_gm * (vb - vset - servo_offset) / servo_current_max);
    start = 0.0;
    if (rail_ok && (ea_high || vb > vset + start_offset || vg < vout + start_floor_offset))
      start = start_current * clip((vpump - start_headroom - vg) / 0.1, 0.0, 1.0);
    // the sink fades softly toward its floor, and still draws a little below it
    gate_floor = vout + gate_floor_offset;
    sink = 0.0;
    if (vb < vset - sink_threshold)
      sink = sink_current / (1.0 + $exp(clip((gate_floor - vg) / gate_floor_width, -40.0, 40.0)));
    // disabled, the gate is held at VOUT, which turns the pass off and keeps C_off's charge
    if (!enable) gate_current <= -(vg - vout) / gate_off_resistance;
    else if (!bias_ready) gate_current <= 0.0;
    else gate_current <= servo + start - sink;
  end

  // offset capacitor divider onto the gate
  real vb_previous = 0.0;
  real vout_previous = 0.0;
  always @(posedge tick) begin
    vb_previous <= vb;
    vout_previous <= vout;
    vg <= vg + (c_off * (vb - vb_previous) + c_gate_source * (vout - vout_previous)
                + gate_current * step) / (c_off + c_gate_source + c_gate_drain);
  end

  // follower into the output capacitor with its esr
  always @(posedge tick) begin
    real current;
    real net;
    current = follower_current(vg - vout, vin - vout);
    net = current - iload - vout / divider_resistance;
    if (bias_ready) net = net - discharge_max / (1.0 + $exp(clip((discharge_center - vset + vb) / discharge_width, -40.0, 40.0)));
    pass_current <= current;
    vcap <= vcap + net * step / c_out;
    vout <= vcap + net * esr;
    isns <= current / 1000.0;
  end

  // started latch and reset
  always @(posedge tick) begin
    if (!enable) started <= 1'b0;
    else if (rail_ok && !ea_high && vout > vout_ok_fraction * vref / fb_ratio && vg > vout + start_floor_offset)
      started <= 1'b1;
    rst_n <= started;
  end

  ldo_seq u_seq (
      .clk(clk),
      .rst_n(rst_n),
      .tm_start(tm_start),
      .rail_high(rail_high),
      .tm_count(tm_count),
      .sel(sel),
      .tm_fail(tm_fail)
  );

  // test mux onto atest
  assign atest = sel == 2'b01 ? fb : sel == 2'b10 ? vpump / 5.0 : sel == 2'b11 ? 1.0 : 0.0;

endmodule
