`timescale 1ns / 1ps

module ldo_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tm_start,
    input  logic       rail_high,
    input  logic [7:0] tm_count,
    output logic [1:0] sel,
    output logic       tm_fail
);

  localparam logic [1:0] SEL_OPEN = 2'b00;
  localparam logic [1:0] SEL_FB = 2'b01;
  localparam logic [1:0] SEL_RAIL = 2'b10;
  localparam logic [1:0] SEL_SENSE = 2'b11;

  typedef enum logic [2:0] {
    IDLE      = 3'd0,
    WAIT_RAIL = 3'd1,
    READ_FB   = 3'd2,
    GAP_FB    = 3'd3,
    READ_RAIL = 3'd4,
    GAP_RAIL  = 3'd5,
    READ_SENSE = 3'd6
  } state_t;

  state_t state, state_next;
  logic [1:0] start_sync, rail_sync;
  logic start_seen, armed;
  logic [7:0] step_count, step_length;
  logic [7:0] wait_count;
  logic timeout;
  logic step_done;

  // synchronisers
  // start_sync resets high, so its reset value never reads as tm_start seen
  // low while tm_start is held high through reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= 2'b11;
      rail_sync  <= 2'b00;
    end else begin
      start_sync <= {start_sync[0], tm_start};
      rail_sync  <= {rail_sync[0], rail_high};
    end
  end

  // a test starts only on a rising edge after tm_start has been seen low,
  // so tm_start held high through reset does not start one
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) armed <= 1'b0;
    else if (!start_sync[1]) armed <= 1'b1;
    else if (state == IDLE) armed <= 1'b0;
  end

  assign start_seen = armed && start_sync[1];
  assign timeout = (wait_count == 8'd255);
  assign step_done = (step_count == step_length);

  // next state
  always_comb begin
    state_next = state;
    unique case (state)
      IDLE:       if (start_seen) state_next = WAIT_RAIL;
      WAIT_RAIL:  if (rail_sync[1] || timeout) state_next = READ_FB;
      READ_FB:    if (step_done) state_next = GAP_FB;
      GAP_FB:     state_next = READ_RAIL;
      READ_RAIL:  if (step_done) state_next = GAP_RAIL;
      GAP_RAIL:   state_next = READ_SENSE;
      READ_SENSE: if (step_done) state_next = IDLE;
      default:    state_next = IDLE;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) state <= IDLE;
    else state <= state_next;
  end

  // rail time-out
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) wait_count <= 8'd0;
    else if (state == WAIT_RAIL) wait_count <= timeout ? wait_count : wait_count + 8'd1;
    else wait_count <= 8'd0;
  end

  // step length, 0 means 256 clocks
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) step_length <= 8'd255;
    else if (state == IDLE) step_length <= tm_count - 8'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) step_count <= 8'd0;
    else if (state_next != state) step_count <= 8'd0;
    else step_count <= step_count + 8'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) tm_fail <= 1'b0;
    else if (state == IDLE && start_seen) tm_fail <= 1'b0;
    else if (state == WAIT_RAIL && timeout && !rail_sync[1]) tm_fail <= 1'b1;
  end

  // selects registered from the next state, so no two are ever on
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sel <= SEL_OPEN;
    else begin
      unique case (state_next)
        READ_FB:    sel <= SEL_FB;
        READ_RAIL:  sel <= SEL_RAIL;
        READ_SENSE: sel <= SEL_SENSE;
        default:    sel <= SEL_OPEN;
      endcase
    end
  end

endmodule
