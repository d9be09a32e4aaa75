// Caiven logic wrapped for ngspice d_cosim.
`timescale 1ps / 1ps
module caiven_cosim #(
  parameter int PRESET = 1,                   // 1: override start, 0: cold start
  parameter int BAND = 16,
  parameter int INTEGRAL_PRESET = 64 * 4096,  // 7 integer and 12 fractional bits
  parameter int GAIN_I = 64,                  // 2 integer and 6 fractional bits
  parameter int GAIN_P = 64,
  parameter int RANGE = 0,                    // 0 x1, 1 x3, 2 x9
  parameter int FCW = 12,
  parameter int PHASE_OFFSET = 0,             // units of T_ref / 4608
  parameter int EDGE_ROTATE = 0,
  parameter int TRACKING = 0,                 // 1: tracking gear, lock count full
  parameter int REFERENCE_FRACTION = 0,       // sixteenths of a step
  parameter logic [31:0] MASK_HIGH = '0,      // output bits that the bench bridges inverted
  parameter logic [31:0] MASK_LOW = '0
) (
  input  logic [16:0] inputs,
  output logic [31:0] outputs_high,
  output logic [31:0] outputs_low
);

  logic               clk_ref;
  logic               rst_n;
  logic               align;
  logic [8:0]         state;
  logic [4:0]         count;
  logic [7:0]         cap;
  logic [6:0]         wint;
  logic [6:0]         wmain;
  logic [14:0]        prop;
  logic [1:0]         range;
  logic               ring_en;
  logic               bias_bypass;
  logic               fcw_error;
  logic               locked;
  logic               rail;
  logic               clamp;
  logic               bubble;
  logic signed [13:0] phase_error;
  logic [1:0]         settling;

  /* verilator lint_off UNUSEDSIGNAL */
  logic [18:0]        integral;
  logic               level_ack;
  logic               cal_fail;
  /* verilator lint_on UNUSEDSIGNAL */

  assign {clk_ref, rst_n, align, state, count} = inputs;

  // FCW OF LEVEL 0
  // Written on the first edge after the core's own reset synchroniser has
  // released, so that a cold start calibrates level 0 at FCW.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)
      settling <= 2'd0;
    else if (settling != 2'd3)
      settling <= settling + 2'd1;

  caiven_core #(.EDGE_ROTATE(EDGE_ROTATE)) core (
    .clk_ref(clk_ref), .rst_n(rst_n), .state(state), .count(count), .align(align),
    .cap(cap), .wint(wint), .wmain(wmain), .prop(prop), .range(range),
    .ring_en(ring_en), .bias_bypass(bias_bypass),
    .level_request(1'b0), .level(3'd0), .level_ack(level_ack),
    .config_write(settling != 2'd3), .config_level(3'd0), .config_fcw(4'(FCW)),
    .locked(locked), .cal_fail(cal_fail), .fcw_error(fcw_error), .rail(rail), .clamp(clamp),
    .bubble(bubble), .integral(integral), .phase_error(phase_error),
    .override_enable(PRESET != 0), .override_band(5'(BAND)),
    .override_integral(19'(INTEGRAL_PRESET)), .override_gain_integral(8'(GAIN_I)),
    .override_gain_proportional(8'(GAIN_P)), .override_range(2'(RANGE)),
    .override_fcw(4'(FCW)), .override_phase_offset(11'(PHASE_OFFSET)),
    .override_tracking(TRACKING != 0), .override_reference_fraction(9'(REFERENCE_FRACTION))
  );

  // OUTPUT VECTOR
  // Each code reaches its block through one inverter in the analog top, so
  // the codes leave here inverted. Status and P are for the bench only.
  // The vector is split into two 32-bit ports because ivlng drops or hangs
  // on any port wider than 32 bits.
  // d_cosim starts every output at zero, until the first evaluation a few
  // picoseconds in. The bench sets the mask to the held codes and bridges
  // those bits inverted, so the analog side starts at the held codes.
  assign {outputs_high, outputs_low} = {4'b0000, ~bias_bypass, ~range, ~ring_en, ~cap, ~wint, ~wmain,
                    ~prop, bubble, clamp, rail, locked, fcw_error, phase_error} ^ {MASK_HIGH, MASK_LOW};

endmodule
