// Behavioural sampler and counter joined to the loop logic in one cosim image.
`timescale 1ps/1ps
module loop_behavioural #(
    parameter int BAND = 16,
    parameter int INTEGRAL_PRESET = 64 * 4096,
    parameter int GAIN_I = 64,
    parameter int GAIN_P = 64,
    parameter int RANGE = 0,
    parameter int FCW = 12,
    parameter int PHASE_OFFSET = 0
) (
    input  [3:0]  in_vec,        // clk_ref, rst_n, fref, ckv
    output [31:0] outputs_high,  // as caiven_cosim
    output [31:0] outputs_low
);
    wire [8:0] state;
    wire [4:0] count;
    wire       align;

    // Only one Icarus image can run in an ngspice process, so both parts share this top.
    caiven_cosim #(
        .BAND(BAND), .INTEGRAL_PRESET(INTEGRAL_PRESET), .GAIN_I(GAIN_I), .GAIN_P(GAIN_P), .RANGE(RANGE),
        .FCW(FCW), .PHASE_OFFSET(PHASE_OFFSET)
    ) logic_top (.inputs({in_vec[3:2], align, state, count}), .outputs_high(outputs_high),
                 .outputs_low(outputs_low));

    dco_behavioural ring (.fref(in_vec[1]), .ckv(in_vec[0]), .state(state), .count(count), .align(align));
endmodule
