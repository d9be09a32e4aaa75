// Count slips at the retime decision point must not reach the phase error.
module count_slip_test;

  logic               clk_ref = 1'b0;
  logic               rst_n = 1'b0;
  logic [8:0]         state;
  logic [4:0]         count = 5'd0;
  logic [4:0]         slip = 5'd0;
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

  caiven_core core (
    .clk_ref(clk_ref), .rst_n(rst_n), .state(state), .count(count + slip),
    .band(5'd16), .integral_preset(19'(64 * 4096)), .gain(8'd64), .range(2'd0),
    .fcw(4'd12), .phase_offset(10'sd0),
    .cap(cap), .wint(wint), .wmain(wmain), .prop(prop), .ring_en(ring_en),
    .fcw_error(fcw_error), .locked(locked), .rail(rail), .clamp(clamp),
    .bubble(bubble), .integral(integral), .phase_error(phase_error)
  );

  // DCO AT EXACTLY FCW 12
  // e stays at 1 step (Table 3.4, Portable design of ADPLL for TV applications), inside the wrap window.
  assign state = 9'b101010100;
  always @(posedge clk_ref)
    count <= count + 5'd12;

  // Takes P, applies a count slip for some cycles (0 = for good), and checks that P stays within 1 step.
  task automatic check_slip(string name, logic [4:0] amount, int cycles);
    int reference;
    logic good = 1'b1;
    @(posedge clk_ref);
    #1 reference = int'(phase_error);
    @(negedge clk_ref) slip = amount;
    repeat (6) begin
      @(posedge clk_ref);
      #1;
      if (int'(phase_error) - reference > 16 || reference - int'(phase_error) > 16)
        good = 1'b0;
      if (cycles > 0 && --cycles == 0)
        @(negedge clk_ref) slip = 5'd0;
    end
    if (good) begin
      passed++;
      $display("PASS count slip: %s", name);
    end else begin
      failed++;
      $display("FAIL count slip: %s (P %0d sixteenths, from %0d)", name, int'(phase_error), reference);
    end
  endtask

  initial begin
    #5 rst_n = 1'b1;
    wait (core.sequence_state == core.CLOSED);
    repeat (3) @(posedge clk_ref);
    check_slip("one cycle, count high", 5'd1, 1);
    check_slip("one cycle, count low", 5'd31, 1);
    check_slip("lasting slip", 5'd1, 0);
    $finish;
  end

endmodule
