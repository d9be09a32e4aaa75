// Count slips must not reach the phase error, wherever the retime decision point lies against the
// e wrap. Run once for each case of run_tests.sh:
//   ROTATE 0,  STATE e = 17 (rotated 17): beside the wrap;
//   ROTATE 12, STATE e = 6  (rotated 0):  at the wrap;
//   ROTATE 12, STATE e = 17 (rotated 11): seven steps from the wrap.
module count_slip_test #(
  parameter int         ROTATE = 0,
  parameter logic [8:0] STATE = 9'b101010100   // e = 17 (Table 3.4, Portable design of ADPLL for TV applications)
);

  logic               clk_ref = 1'b0;
  logic               rst_n = 1'b0;
  logic [8:0]         state;
  logic [4:0]         count = 5'd0;
  logic [4:0]         slip = 5'd0;
  logic [7:0]         cap;
  logic [6:0]         wint;
  logic [6:0]         wmain;
  logic [14:0]        prop;
  logic [1:0]         range;
  logic               ring_en;
  logic               bias_bypass;
  logic               level_ack;
  logic               cal_fail;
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

  caiven_core #(.EDGE_ROTATE(ROTATE)) core (
    .clk_ref(clk_ref), .rst_n(rst_n), .state(state), .count(count + slip), .align(1'b0),
    .cap(cap), .wint(wint), .wmain(wmain), .prop(prop), .range(range),
    .ring_en(ring_en), .bias_bypass(bias_bypass),
    .level_request(1'b0), .level(3'd0), .level_ack(level_ack),
    .config_write(1'b0), .config_level(3'd0), .config_fcw(4'd6),
    .locked(locked), .cal_fail(cal_fail), .fcw_error(fcw_error), .rail(rail), .clamp(clamp),
    .bubble(bubble), .integral(integral), .phase_error(phase_error),
    .override_enable(1'b1), .override_band(5'd16), .override_integral(19'(64 * 4096)),
    .override_gain_integral(8'd64), .override_gain_proportional(8'd64), .override_range(2'd0),
    .override_fcw(4'd12), .override_phase_offset(11'sd0), .override_tracking(1'b0),
    .override_reference_fraction(9'd0)
  );

  // DCO AT EXACTLY FCW 12, with e held at the case's state
  assign state = STATE;
  always @(posedge clk_ref)
    count <= count + 5'd12;

  // Takes P and applies a count slip for some cycles (0 = for good). P must stay within 1 step in
  // each of the next six cycles.
  task automatic check_slip(string name, logic [4:0] amount, int cycles);
    int reference;
    int largest = 0;
    logic good;
    @(posedge clk_ref);
    #1 reference = int'(phase_error);
    @(negedge clk_ref) slip = amount;
    repeat (6) begin
      @(posedge clk_ref);
      #1;
      if (int'(phase_error) - reference > largest)
        largest = int'(phase_error) - reference;
      if (reference - int'(phase_error) > largest)
        largest = reference - int'(phase_error);
      if (cycles > 0 && --cycles == 0)
        @(negedge clk_ref) slip = 5'd0;
    end
    good = largest <= 16;
    name = $sformatf("%s (rotate %0d, e word %b)", name, ROTATE, STATE);
    if (good) begin
      passed++;
      $display("PASS count slip: %s", name);
    end else begin
      failed++;
      $display("FAIL count slip: %s (P moved by up to %0d sixteenths)", name, largest);
    end
  endtask

  initial begin
    #5 rst_n = 1'b1;
    wait (core.closed);
    repeat (3) @(posedge clk_ref);
    check_slip("one cycle, count high", 5'd1, 1);
    check_slip("one cycle, count low", 5'd31, 1);
    check_slip("lasting slip", 5'd1, 0);
    $finish;
  end

endmodule
