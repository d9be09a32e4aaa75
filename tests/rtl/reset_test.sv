// Reset test of the cosim wrapper: no unknown output after reset.
`timescale 1ps / 1ps
module reset_test;

  localparam int BAND = 21;
  localparam int INTEGRAL_PRESET = 90 * 4096 + 1234;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic [8:0]  state = 'x;
  logic [4:0]  count = 'x;
  logic        align = 1'bx;
  logic [63:0] outputs;
  logic [63:0] cold_outputs;
  int          unknown = 0;
  int          failed = 0;
  int          cycles = 0;
  int          released = 0;
  int          cold_released = 0;

  always #2000 clk_ref = !clk_ref;

  caiven_cosim #(.BAND(BAND), .INTEGRAL_PRESET(INTEGRAL_PRESET), .FCW(10), .RANGE(2)) dut (
    .inputs({clk_ref, rst_n, align, state, count}),
    .outputs_high(outputs[63:32]), .outputs_low(outputs[31:0])
  );

  // The same inputs drive a cold start through the sequencer.
  caiven_cosim #(.PRESET(0), .FCW(10)) cold (
    .inputs({clk_ref, rst_n, align, state, count}),
    .outputs_high(cold_outputs[63:32]), .outputs_low(cold_outputs[31:0])
  );

  logic        ring_en;
  logic        bias_bypass;
  logic [1:0]  range;
  logic [6:0]  wint;
  logic [6:0]  wmain;
  logic [14:0] prop;
  logic        cold_ring_en;
  logic        cold_bias_bypass;
  logic [6:0]  cold_wint;
  logic [14:0] cold_prop;

  assign bias_bypass      = !outputs[59];
  assign range            = ~outputs[58:57];
  assign ring_en          = !outputs[56];
  assign wint             = ~outputs[47:41];
  assign wmain            = ~outputs[40:34];
  assign prop             = ~outputs[33:19];
  assign cold_bias_bypass = !cold_outputs[59];
  assign cold_ring_en     = !cold_outputs[56];
  assign cold_wint        = ~cold_outputs[47:41];
  assign cold_prop        = ~cold_outputs[33:19];

  // UNKNOWN CHECK
  // Every output is checked on both clock edges from the first reset onwards.
  logic checking = 1'b0;

  always @(clk_ref)
    if (checking && ($isunknown(outputs) || $isunknown(cold_outputs))) begin
      unknown++;
      if (unknown <= 3)
        $display("FAIL unknown output at %0t ps: preset %b, cold %b", $time, outputs, cold_outputs);
    end

  task automatic expect_held(string name);
    if (ring_en !== 1'b0 || bias_bypass !== 1'b1 || range !== 2'b11
        || wint !== 7'(INTEGRAL_PRESET / 4096)
        || wmain !== 7'(127 - INTEGRAL_PRESET / 4096) || prop !== 15'h007f) begin
      failed++;
      $display("FAIL %s: ring_en %b bias_bypass %b range %b wint %0d wmain %0d prop %b", name,
               ring_en, bias_bypass, range, wint, wmain, prop);
    end
    if (cold_ring_en !== 1'b0 || cold_bias_bypass !== 1'b1 || cold_wint !== 7'd64
        || cold_prop !== 15'h007f) begin
      failed++;
      $display("FAIL %s, cold start: ring_en %b bias_bypass %b wint %0d prop %b", name,
               cold_ring_en, cold_bias_bypass, cold_wint, cold_prop);
    end
  endtask

  // Sampler, counter and alignment flop stay unknown while the ring is held
  // and for the three cycles the loop ignores, then run with random words.
  task automatic run(int count_cycles);
    repeat (count_cycles) begin
      @(posedge clk_ref);
      cycles++;
      #500;
      if (ring_en === 1'b1)
        released++;
      if (cold_ring_en === 1'b1)
        cold_released++;
      if (released > 3) begin
        state = 9'($urandom);
        count = 5'($urandom);
        align = 1'($urandom);
      end
    end
  endtask

  initial begin
    #1000 rst_n = 1'b0;
    #10 checking = 1'b1;
    expect_held("in reset");
    run(3);
    expect_held("reset held");

    rst_n = 1'b1;
    run(1500);
    // Random words make the cold start fail its calibration, so its ring is
    // only required to have been released at some point.
    if (ring_en !== 1'b1 || cold_released == 0) begin
      failed++;
      $display("FAIL ring not released after reset");
    end

    // Reset again in the middle of the run.
    #700 rst_n = 1'b0;
    #10 expect_held("second reset");
    state = 'x;
    count = 'x;
    align = 'x;
    released = 0;
    run(2);
    rst_n = 1'b1;
    run(100);

    if (unknown == 0 && failed == 0)
      $display("PASS reset (%0d cycles checked)", cycles);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
