// Behavioural sampler and counter for the debugging loop, around an XSPICE oscillator.
`timescale 1ps/1ps
module dco_behavioural (
    input              fref,
    input              ckv,          // rises where n0 falls
    output logic [8:0] state,
    output logic [4:0] count,
    output logic       align         // ckv sampled at fref
);
    realtime    rise_last = 0.0;
    realtime    period = 1.0e9;
    real        phase_now;
    logic       requested = 1'b0;
    logic       taken = 1'b0;
    logic [4:0] counter = 5'd0;

    // SAMPLER
    // Node i is high where frac(phase - i/18 - i/2) < 1/2, with n0 rising at whole cycles. Comparing
    // node i with node i + 1 moves each decision half a step after the edge of node i.
    function automatic logic node(input real at, input int index);
        real shifted;
        shifted = at - index / 18.0 - index / 2.0;
        return (shifted - $floor(shifted)) < 0.5;
    endfunction

    initial state = 9'd0;
    initial align = 1'b0;
    always @(posedge fref) begin
        align <= ckv;
        phase_now = 0.5 + ($realtime - rise_last) / period;
        for (int index = 0; index < 9; index++)
            state[index] <= node(phase_now - 1.0 / 36.0, index);
        requested <= ~requested;
    end

    // COUNTER AND RETIME
    initial count = 5'd0;
    always @(posedge ckv) begin
        period = $realtime - rise_last;
        rise_last = $realtime;
        counter <= counter + 5'd1;
        if (requested != taken) begin
            count <= counter + 5'd1;
            taken <= requested;
        end
    end
endmodule
