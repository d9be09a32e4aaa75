// Dual-path loop filter: proportional loads and the integral weight word.
module loop_filter #(
  parameter int A_PPM = 72000,          // proportional gain a, parts per million
  parameter int F_REF_KHZ = 250000,
  parameter int K_NOMINAL_KHZ = 2000,   // integral LSB that g_I refers to
  parameter int UNIT_NOMINAL_KHZ = 1000,// proportional unit that g_P refers to
  parameter int I_MIN = 0,              // lowest integral code
  parameter int I_MAX = 127             // highest integral code
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               run,              // P drives both paths on this edge
  input  logic               dither,           // sigma-deltas clocked on this edge
  input  logic               acquire,          // a x2, r x4
  input  logic               hold,             // integral word kept on this edge
  input  logic               load,             // integral word loaded on this edge
  input  logic [18:0]        load_value,       // 7 integer and 12 fractional bits
  input  logic signed [13:0] phase_error,      // integral path, steps, 4 fractional bits
  input  logic signed [13:0] proportional_error, // proportional path, same format
  input  logic signed [13:0] fine_error,       // one-cycle term on the integral dither, same format
  input  logic [7:0]         gain_integral,    // g_I, 2 integer and 6 fractional bits
  input  logic [7:0]         gain_proportional,  // g_P, same format
  output logic [18:0]        integral,         // I word
  output logic [6:0]         integral_code,    // dithered I
  output logic signed [3:0]  units,            // dithered proportional code, -7..+7
  output logic               rail,
  output logic               clamp
);

  // COEFFICIENTS
  // The proportional product carries 4 + 6 + 8 fractional bits and the
  // integral product 4 + 6 + 18 against the 2^-12 LSB of I.
  localparam longint A2_F_OVER_K = longint'(A_PPM) * longint'(A_PPM)
                                   * longint'(F_REF_KHZ) / longint'(K_NOMINAL_KHZ);
  localparam longint RATIO_SCALE = 64'd144_000_000_000_000;  // 8 * 18 * 10^12
  localparam int INTEGRAL_COEFFICIENT =
    int'((A2_F_OVER_K * 64'd262144 + RATIO_SCALE / 2) / RATIO_SCALE);
  localparam int PROPORTIONAL_COEFFICIENT =
    int'((longint'(A_PPM) * longint'(F_REF_KHZ) * 64'd256 + 64'd9 * longint'(UNIT_NOMINAL_KHZ) * 64'd1_000_000)
         / (64'd18 * longint'(UNIT_NOMINAL_KHZ) * 64'd1_000_000));
  localparam int KICK_RATIO = (8_000_000 + A_PPM / 2) / A_PPM;   // a / r
  localparam int WORD_MIN = I_MIN * 4096;
  localparam int WORD_MAX = I_MAX * 4096 + 4095;

  logic signed [47:0] proportional_base;
  logic signed [47:0] proportional_product;
  logic signed [47:0] integral_base;
  logic signed [47:0] integral_product;
  logic signed [47:0] proportional_rounded;
  logic signed [31:0] integral_step;
  logic signed [7:0]  proportional_value;   // units, 3 fractional bits
  logic signed [31:0] integral_sum;
  logic [18:0]        integral_sum_clamped;
  logic [18:0]        integral_next;
  logic [23:0]        proportional_scale;   // g_P times its coefficient
  logic [23:0]        integral_scale;       // g_I times its coefficient

  // GAIN SCALES
  // Registered so that P meets one multiplier only. A gain takes effect one
  // cycle after it changes, within the cycles the loop ignores after a code change.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      proportional_scale <= '0;
      integral_scale     <= '0;
    end else begin
      proportional_scale <= 24'(gain_proportional) * 24'(PROPORTIONAL_COEFFICIENT);
      integral_scale     <= 24'(gain_integral) * 24'(INTEGRAL_COEFFICIENT);
    end

  // PROPORTIONAL PATH
  // The unit size is set in the ring by the range code, so there is no
  // digital multiplier here.
  assign proportional_base = 48'(proportional_error) * 48'(signed'({1'b0, proportional_scale}));
  assign proportional_product = acquire ? proportional_base <<< 1 : proportional_base;
  assign proportional_rounded = (proportional_product + 48'sd16384) >>> 15;
  assign proportional_value = !run ? 8'sd0
                            : (proportional_rounded > 48'sd56) ? 8'sd56
                            : (proportional_rounded < -48'sd56) ? -8'sd56
                            : 8'(proportional_rounded);

  // INTEGRAL PATH
  assign integral_base = 48'(phase_error) * 48'(signed'({1'b0, integral_scale}));
  assign integral_product = acquire ? integral_base <<< 2 : integral_base;
  assign integral_step = 32'((integral_product + 48'sd32768) >>> 16);
  assign integral_sum = 32'(signed'({1'b0, integral})) + integral_step;
  assign integral_sum_clamped = (integral_sum > WORD_MAX) ? 19'(WORD_MAX)
                              : (integral_sum < WORD_MIN) ? 19'(WORD_MIN)
                              : 19'(integral_sum);
  assign integral_next = load ? load_value : (run && !hold) ? integral_sum_clamped : integral;

  // FINE KICK
  // The fine term also adds a/r times its integral step to the integral dither's input for one cycle,
  // which is the proportional action of a bang-bang detector taken through the weight DAC. Without it
  // the fine window has integral action alone and runs a slow limit cycle (8 ps rms at tt, FCW 12).
  logic signed [47:0] kick_base;
  logic signed [31:0] kick;
  logic signed [31:0] dither_sum;
  logic [18:0]        dither_value;
  assign kick_base    = 48'(fine_error) * 48'(signed'({1'b0, integral_scale})) * 48'(KICK_RATIO);
  assign kick         = 32'((kick_base + 48'sd32768) >>> 16);
  assign dither_sum   = 32'(signed'({1'b0, integral_next})) + ((run && !load) ? kick : 32'sd0);
  assign dither_value = (dither_sum > WORD_MAX) ? 19'(WORD_MAX)
                      : (dither_sum < WORD_MIN) ? 19'(WORD_MIN)
                      : 19'(dither_sum);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      integral <= '0;
    else
      integral <= integral_next;

  assign clamp = (integral == 19'(WORD_MIN)) || (integral == 19'(WORD_MAX));

  // DITHER
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [7:0] integral_dithered;   // never negative
  /* verilator lint_on UNUSEDSIGNAL */

  sigma_delta #(
    .WIDTH(8), .FRACTION(3), .OUT_WIDTH(4), .MINIMUM(-7), .MAXIMUM(7)
  ) proportional_dither (
    .clk(clk), .rst_n(rst_n), .enable(dither),
    .value(proportional_value), .code(units),
    /* verilator lint_off PINCONNECTEMPTY */
    .rail()
    /* verilator lint_on PINCONNECTEMPTY */
  );

  sigma_delta #(
    .WIDTH(20), .FRACTION(12), .OUT_WIDTH(8), .MINIMUM(I_MIN), .MAXIMUM(I_MAX)
  ) integral_dither (
    .clk(clk), .rst_n(rst_n), .enable(dither),
    .value(signed'({1'b0, dither_value})), .code(integral_dithered), .rail(rail)
  );

  assign integral_code = 7'(integral_dithered);

endmodule
