// Frequency count: a miscount on any one of the first samples must not move the total.
module frequency_counter_test;

  localparam int STEPS = 237;          // steps a cycle, a DCO at 13.17 x f_ref

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        long_window = 1'b0;
  logic [9:0]  phase = '0;
  logic        invalid = 1'b0;
  logic        done;
  logic [17:0] total;
  int          passed = 0;
  int          failed = 0;

  always #2 clk = !clk;

  frequency_counter counter (
    .clk(clk), .rst_n(rst_n), .start(start), .long_window(long_window),
    .phase(phase), .invalid(invalid), .done(done), .total(total)
  );

  // One count. Sample k carries a count error of slip cycles (18 steps) when
  // bit k of bad is set, of -slip cycles when bit k of opposite is set, and an
  // invalid word when k == bad_word.
  task automatic count(int window, int first_phase, logic [299:0] bad, int slip, int bad_word,
                       output int result, input logic [299:0] opposite = '0);
    int sample = 0;
    int steps;
    long_window = (window == 256);
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (!done) begin
      steps = first_phase + sample * STEPS + (sample % 3 == 1 ? 1 : 0);
      if (bad[sample])
        steps += 18 * slip;
      if (opposite[sample])
        steps -= 18 * slip;
      phase = 10'(((steps % 576) + 576) % 576);
      invalid = (sample == bad_word);
      @(negedge clk);
      sample++;
      if (sample > 400)
        break;
    end
    result = int'(total);
  endtask

  function automatic logic [299:0] samples(int first, int last, int stride = 1);
    logic [299:0] bits = '0;
    for (int k = first; k <= last; k += stride)
      bits[k] = 1'b1;
    return bits;
  endfunction

  task automatic check(string name, int window, logic [299:0] bad, int slip, int bad_word,
                       logic [299:0] opposite = '0);
    int clean;
    int faulty;
    count(window, 100, '0, 0, -1, clean);
    count(window, 100, bad, slip, bad_word, faulty, opposite);
    if (clean == faulty && clean > window * (STEPS - 1) && clean < window * (STEPS + 1)) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL frequency count %s: %0d against %0d clean", name, faulty, clean);
    end
  endtask

  initial begin
    #5 rst_n = 1'b1;

    // MISCOUNT AT START
    for (int k = 0; k < 6; k++) begin
      check($sformatf("count high on sample %0d", k), 64, samples(k, k), 1, -1);
      check($sformatf("count low on sample %0d", k), 64, samples(k, k), -1, -1);
    end
    check("count high on samples 0 and 1", 64, samples(0, 1), 1, -1);
    check("count low on samples 1 and 3", 64, samples(1, 3, 2), -1, -1);

    // SLIPS LATER IN THE WINDOW
    check("count high on the last sample", 64, samples(64, 64), 1, -1);
    check("slip on samples 30 to 40", 256, samples(30, 40), 1, -1);
    check("alternating slips", 256, samples(10, 20, 2), 1, -1);
    // A ring near n + 1/2 cycles a reference cycle can sit at the retime point on every other sample.
    check("alternating slips from sample 1", 256, samples(1, 9, 2), 1, -1);
    check("alternating low counts from sample 0", 256, samples(0, 8, 2), -1, -1);
    // A ring whose phase at fref_s walks by about a third of a cycle a sample lands in the slip window
    // on one sample in three, or on two in three.
    check("low count on every third sample", 64, samples(1, 64, 3), -1, -1);
    check("high count on every third sample", 64, samples(2, 64, 3), 1, -1);
    check("low counts on two samples in three", 64, samples(1, 64, 3) | samples(2, 64, 3), -1, -1);
    check("high counts on two samples in three", 256, samples(0, 255, 3) | samples(1, 255, 3), 1, -1);
    check("high on sample 0 and low on sample 8", 64, samples(0, 0), 1, -1, samples(8, 8));
    check("low on sample 0 and high on sample 8", 64, samples(0, 0), -1, -1, samples(8, 8));

    // INVALID WORDS
    check("invalid word on sample 2", 64, '0, 0, 2);
    check("invalid word on sample 40", 256, '0, 0, 40);

    if (failed == 0)
      $display("PASS frequency count (%0d cases)", passed);
    $finish;
  end

endmodule
