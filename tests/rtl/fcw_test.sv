// FCW refusal: a word outside 6..12 is refused and the previous one kept.
module fcw_test;

  logic               clk_ref = 1'b0;
  logic               rst_n = 1'b0;
  logic [3:0]         fcw = 4'd9;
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
  logic [18:0]        integral;
  logic signed [13:0] phase_error;
  int                 passed = 0;
  int                 failed = 0;

  always #2 clk_ref = !clk_ref;

  // State and count stay fixed, so P advances by exactly 18 * FCW steps a cycle. The state puts e at 9,
  // away from the wrap where the phase detector takes out count slips.
  caiven_core core (
    .clk_ref(clk_ref), .rst_n(rst_n),
    .state(9'b010101010), .count(5'd0),
    .band(5'd16), .integral_preset(19'(64 * 4096)), .gain(8'd64), .range(2'd0),
    .fcw(fcw), .phase_offset(10'sd0),
    .cap(cap), .wint(wint), .wmain(wmain), .prop(prop), .ring_en(ring_en),
    .fcw_error(fcw_error), .locked(locked), .rail(rail), .clamp(clamp),
    .bubble(bubble), .integral(integral), .phase_error(phase_error)
  );

  // Applies one FCW for 6 cycles and checks the error flag and the R_R advance.
  task automatic apply(int value, int expected_fcw, logic expected_error);
    int previous;
    int advance;
    logic good = 1'b1;
    fcw = 4'(value);
    repeat (2) @(posedge clk_ref);
    #1;
    previous = int'(phase_error);
    repeat (4) begin
      @(posedge clk_ref);
      #1;
      advance = (int'(phase_error) - previous + 2 * 9216) % 9216;
      previous = int'(phase_error);
      if (advance != 288 * expected_fcw || fcw_error !== expected_error)
        good = 1'b0;
    end
    if (good)
      passed++;
    else begin
      failed++;
      $display("FAIL fcw %0d: advance %0d (expected %0d), fcw_error %b", value,
               advance, 288 * expected_fcw, fcw_error);
    end
  endtask

  initial begin
    #5 rst_n = 1'b1;
    wait (core.sequence_state == core.CLOSED);
    apply(9, 9, 1'b0);
    apply(13, 9, 1'b1);
    apply(5, 9, 1'b1);
    apply(0, 9, 1'b1);
    apply(15, 9, 1'b1);
    apply(6, 6, 1'b0);
    apply(12, 12, 1'b0);
    apply(4, 12, 1'b1);
    apply(7, 7, 1'b0);
    if (failed == 0)
      $display("PASS fcw (%0d cases)", passed);
    $finish;
  end

endmodule
