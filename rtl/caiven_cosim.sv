// Caiven logic wrapped for ngspice d_cosim.
`timescale 1ps / 1ps
module caiven_cosim #(
  parameter int BAND = 16,
  parameter int INTEGRAL_PRESET = 64 * 4096,  // 7 integer and 12 fractional bits
  parameter int GAIN = 64,                    // 2 integer and 6 fractional bits
  parameter int RANGE = 0,
  parameter int FCW = 12,
  parameter int PHASE_OFFSET = 0,             // steps, 4 fractional bits
  parameter int EDGE_ROTATE = 0
) (
  input  logic [15:0] inputs,
  output logic [31:0] outputs_high,
  output logic [31:0] outputs_low
);

  logic               clk_ref;
  logic               rst_n;
  logic [8:0]         state;
  logic [4:0]         count;
  logic [7:0]         cap;
  logic [6:0]         wint;
  logic [6:0]         wmain;
  logic [14:0]        prop;
  logic               ring_en;
  logic               fcw_error;
  logic               locked;
  logic               rail;
  logic               clamp;
  logic               bubble;
  logic signed [13:0] phase_error;

  /* verilator lint_off UNUSEDSIGNAL */
  logic [18:0]        integral;
  /* verilator lint_on UNUSEDSIGNAL */

  assign {clk_ref, rst_n, state, count} = inputs;

  caiven_core #(.EDGE_ROTATE(EDGE_ROTATE)) core (
    .clk_ref(clk_ref), .rst_n(rst_n), .state(state), .count(count),
    .band(5'(BAND)), .integral_preset(19'(INTEGRAL_PRESET)), .gain(8'(GAIN)),
    .range(2'(RANGE)), .fcw(4'(FCW)), .phase_offset(10'(PHASE_OFFSET)),
    .cap(cap), .wint(wint), .wmain(wmain), .prop(prop), .ring_en(ring_en),
    .fcw_error(fcw_error), .locked(locked), .rail(rail), .clamp(clamp),
    .bubble(bubble), .integral(integral), .phase_error(phase_error)
  );

  // OUTPUT VECTOR
  // Each code reaches its block through one inverter in the analog top, so
  // the codes leave here inverted. Status and P are for the bench only.
  // The vector is split into two 32-bit ports because ivlng drops or hangs
  // on any port wider than 32 bits.
  assign {outputs_high, outputs_low} = {7'b0000000, ~ring_en, ~cap, ~wint, ~wmain, ~prop,
                    bubble, clamp, rail, locked, fcw_error, phase_error};

endmodule
