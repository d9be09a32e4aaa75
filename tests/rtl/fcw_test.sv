// FCW refusal: a word outside 6..12 is refused with fcw_error.
module fcw_test;

  logic               clk_ref = 1'b0;
  logic               rst_n = 1'b0;
  logic [3:0]         override_fcw = 4'd9;
  logic               config_write = 1'b0;
  logic [2:0]         config_level = 3'd0;
  logic [3:0]         config_fcw = 4'd6;
  logic [7:0]         cap;
  logic [6:0]         wint;
  logic [6:0]         wmain;
  logic [14:0]        prop;
  logic [1:0]         range;
  logic               ring_en;
  logic               bias_bypass;
  logic               level_ack;
  logic               locked;
  logic               cal_fail;
  logic               fcw_error;
  logic               rail;
  logic               clamp;
  logic               bubble;
  logic [18:0]        integral;
  logic signed [13:0] phase_error;
  int                 passed = 0;
  int                 failed = 0;

  always #2 clk_ref = !clk_ref;

  // State and count stay fixed. R_R must advance by exactly 18 * FCW steps a cycle, and it is read
  // inside the phase detector because the count-slip correction makes R_V follow it.
  caiven_core core (
    .clk_ref(clk_ref), .rst_n(rst_n), .state(9'b010101010), .count(5'd0), .align(1'b0),
    .cap(cap), .wint(wint), .wmain(wmain), .prop(prop), .range(range),
    .ring_en(ring_en), .bias_bypass(bias_bypass),
    .level_request(1'b0), .level(3'd0), .level_ack(level_ack),
    .config_write(config_write), .config_level(config_level), .config_fcw(config_fcw),
    .locked(locked), .cal_fail(cal_fail), .fcw_error(fcw_error), .rail(rail), .clamp(clamp),
    .bubble(bubble), .integral(integral), .phase_error(phase_error),
    .override_enable(1'b1), .override_band(5'd16), .override_integral(19'(64 * 4096)),
    .override_gain_integral(8'd64), .override_gain_proportional(8'd64), .override_range(2'd0),
    .override_fcw(override_fcw), .override_phase_offset(11'sd0), .override_tracking(1'b0),
    .override_reference_fraction(9'd0)
  );

  task automatic report(string name, logic good, string detail);
    if (good)
      passed++;
    else begin
      failed++;
      $display("FAIL fcw %s: %s", name, detail);
    end
  endtask

  // Starts from reset with an override FCW and checks the R_R advance.
  task automatic start(int value, int expected_fcw, logic expected_error);
    int previous;
    int advance;
    logic good = 1'b1;
    override_fcw = 4'(value);
    rst_n = 1'b0;
    #5 rst_n = 1'b1;
    wait (core.closed);
    @(posedge clk_ref);
    #1 previous = int'(core.detector.reference_phase);
    repeat (4) begin
      @(posedge clk_ref);
      #1;
      advance = (int'(core.detector.reference_phase) - previous + 9216) % 9216;
      previous = int'(core.detector.reference_phase);
      if (advance != 288 * expected_fcw || fcw_error !== expected_error)
        good = 1'b0;
    end
    report($sformatf("override %0d", value), good,
           $sformatf("advance %0d (expected %0d), fcw_error %b", advance, 288 * expected_fcw, fcw_error));
  endtask

  // Writes one level's FCW and checks the stored word and the error flag.
  task automatic write(int target_level, int value, int expected_fcw, logic expected_error);
    @(negedge clk_ref);
    config_write = 1'b1;
    config_level = 3'(target_level);
    config_fcw = 4'(value);
    @(negedge clk_ref);
    config_write = 1'b0;
    report($sformatf("level %0d write %0d", target_level, value),
           core.levels.fcw_table[target_level] == 4'(expected_fcw) && fcw_error === expected_error,
           $sformatf("stored %0d (expected %0d), fcw_error %b", core.levels.fcw_table[target_level],
                     expected_fcw, fcw_error));
  endtask

  initial begin
    start(9, 9, 1'b0);
    start(13, 6, 1'b1);
    start(5, 6, 1'b1);
    start(12, 12, 1'b0);

    for (int i = 0; i < 8; i++)
      report($sformatf("level %0d reset FCW", i), core.levels.fcw_table[i] == 4'd6,
             $sformatf("%0d", core.levels.fcw_table[i]));
    write(3, 9, 9, 1'b0);
    write(3, 13, 9, 1'b1);
    write(3, 5, 9, 1'b1);
    write(3, 0, 9, 1'b1);
    write(3, 15, 9, 1'b1);
    write(5, 6, 6, 1'b0);
    write(5, 12, 12, 1'b0);
    write(5, 4, 12, 1'b1);
    write(7, 7, 7, 1'b0);
    if (failed == 0)
      $display("PASS fcw (%0d cases)", passed);
    $finish;
  end

endmodule
