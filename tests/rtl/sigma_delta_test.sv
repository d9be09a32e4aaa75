// Saturation and mean of the two sigma-delta instances of the loop filter.
module sigma_delta_test;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  int   passed = 0;
  int   failed = 0;

  always #2 clk = !clk;

  // INTEGRAL DITHER
  logic signed [19:0] integral_value;
  logic signed [7:0]  integral_code;
  logic               integral_rail;

  sigma_delta #(
    .WIDTH(20), .FRACTION(12), .OUT_WIDTH(8), .MINIMUM(0), .MAXIMUM(127)
  ) integral_dither (
    .clk(clk), .rst_n(rst_n), .enable(1'b1),
    .value(integral_value), .code(integral_code), .rail(integral_rail)
  );

  // PROPORTIONAL DITHER
  logic signed [7:0] proportional_value;
  logic signed [3:0] proportional_code;
  logic              proportional_rail;

  sigma_delta #(
    .WIDTH(8), .FRACTION(3), .OUT_WIDTH(4), .MINIMUM(-7), .MAXIMUM(7)
  ) proportional_dither (
    .clk(clk), .rst_n(rst_n), .enable(1'b1),
    .value(proportional_value), .code(proportional_code), .rail(proportional_rail)
  );

  // Runs 256 cycles at one input and checks the extremes, the mean and the rail.
  task automatic run_integral(string name, int value, int low, int high,
                              real mean, logic rail_expected);
    int  code_min = 1000;
    int  code_max = -1000;
    real sum = 0.0;
    int  rails = 0;
    integral_value = 20'(value);
    repeat (4) @(posedge clk);
    for (int k = 0; k < 256; k++) begin
      @(posedge clk);
      #1;
      if (int'(integral_code) < code_min) code_min = int'(integral_code);
      if (int'(integral_code) > code_max) code_max = int'(integral_code);
      sum += real'(integral_code);
      rails += int'(integral_rail);
    end
    if (code_min >= low && code_max <= high && (rails > 0) == rail_expected
        && sum / 256.0 > mean - 0.02 && sum / 256.0 < mean + 0.02)
      passed++;
    else begin
      failed++;
      $display("FAIL %s: codes %0d..%0d, mean %f, rail cycles %0d", name,
               code_min, code_max, sum / 256.0, rails);
    end
  endtask

  task automatic run_proportional(string name, int value, int low, int high,
                                  real mean, logic rail_expected);
    int  code_min = 1000;
    int  code_max = -1000;
    real sum = 0.0;
    int  rails = 0;
    proportional_value = 8'(value);
    repeat (4) @(posedge clk);
    for (int k = 0; k < 256; k++) begin
      @(posedge clk);
      #1;
      if (int'(proportional_code) < code_min) code_min = int'(proportional_code);
      if (int'(proportional_code) > code_max) code_max = int'(proportional_code);
      sum += real'(proportional_code);
      rails += int'(proportional_rail);
    end
    if (code_min >= low && code_max <= high && (rails > 0) == rail_expected
        && sum / 256.0 > mean - 0.02 && sum / 256.0 < mean + 0.02)
      passed++;
    else begin
      failed++;
      $display("FAIL %s: codes %0d..%0d, mean %f, rail cycles %0d", name,
               code_min, code_max, sum / 256.0, rails);
    end
  endtask

  initial begin
    integral_value = '0;
    proportional_value = '0;
    #5 rst_n = 1'b1;

    // Codes 126 to 127 dither, and 127.9 holds at 127 with the rail raised.
    run_integral("integral 126.25", 126 * 4096 + 1024, 126, 127, 126.25, 1'b0);
    run_integral("integral 127.0", 127 * 4096, 127, 127, 127.0, 1'b0);
    run_integral("integral 127.9 saturates", 127 * 4096 + 3686, 127, 127, 127.0, 1'b1);
    run_integral("integral 0.5", 2048, 0, 1, 0.5, 1'b0);
    run_integral("integral -0.5 saturates", -2048, 0, 0, 0.0, 1'b1);

    run_proportional("proportional +6.5", 52, 6, 7, 6.5, 1'b0);
    run_proportional("proportional +7.875 saturates", 63, 7, 7, 7.0, 1'b1);
    run_proportional("proportional -3.25", -26, -4, -3, -3.25, 1'b0);
    run_proportional("proportional -8.0 saturates", -64, -7, -7, -7.0, 1'b1);

    if (failed == 0)
      $display("PASS sigma_delta (%0d cases)", passed);
    $finish;
  end

endmodule
