// Open-loop frequency count over a window of reference cycles, in TDC steps.
module frequency_counter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,          // first sample on the next valid word
  input  logic        long_window,    // 256 cycles instead of 64
  input  logic [9:0]  phase,          // measured phase, steps modulo 576
  input  logic        invalid,        // word not one of the 18 states
  output logic        done,           // total ready, one cycle
  output logic [17:0] total           // steps over the window
);

  localparam int TURN = 576;
  localparam int SPAN = 8;            // differences in the first reference

  logic        armed;
  logic        active;
  logic [8:0]  window;
  logic [8:0]  entered;
  logic [8:0]  popped;
  logic [9:0]  phase_previous;
  logic [9:0]  difference_last;
  logic [9:0]  reference;             // last unwrapped difference
  logic [9:0]  line [SPAN];           // raw differences, oldest in line[SPAN-1]

  logic [9:0]  raw;
  int          predicted;
  int          base;
  logic [9:0]  unwrapped;
  logic [12:0] line_sum;
  logic [9:0]  mean;

  // Raw differences fold into -9..8 steps against a reference, as in the phase detector.
  function automatic int nearest_cycle(int value);
    int shifted;
    int quotient;
    int remainder;
    shifted   = value + 9 + 64 * 18;
    quotient  = (shifted * 3641) >>> 16;
    remainder = shifted - 18 * quotient;
    if (remainder >= 18)
      remainder -= 18;
    else if (remainder < 0)
      remainder += 18;
    return remainder - 9;
  endfunction

  // MEAN OF THE FIRST EIGHT
  // The sum of eight raw differences is the phase advance over eight cycles, in which a slip on any
  // inner sample cancels, whatever its pattern. Only the two end samples can move it, by a cycle each,
  // so the mean is within 4.5 steps of the true difference, inside the half cycle that the unwrap needs.
  always_comb begin
    line_sum = '0;
    for (int i = 0; i < SPAN; i++)
      line_sum += 13'(line[i]);
  end

  assign mean = 10'((line_sum + 13'(SPAN / 2)) >> $clog2(SPAN));

  // DIFFERENCES
  // An invalid word repeats the last difference and moves the previous phase on by it.
  assign raw       = invalid ? difference_last
                   : (phase >= phase_previous) ? phase - phase_previous
                   : 10'(int'(phase) - int'(phase_previous) + TURN);
  assign predicted = int'(phase_previous) + int'(difference_last);

  // UNWRAPPING
  // The first difference is unwrapped against the mean of the first eight,
  // every later one against the difference before it.
  assign base      = (popped == '0) ? int'(mean) : int'(reference);
  assign unwrapped = 10'(base + nearest_cycle(int'(line[SPAN-1]) - base));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      armed           <= 1'b0;
      active          <= 1'b0;
      window          <= '0;
      entered         <= '0;
      popped          <= '0;
      phase_previous  <= '0;
      difference_last <= '0;
      reference       <= '0;
      total           <= '0;
      done            <= 1'b0;
      for (int i = 0; i < SPAN; i++)
        line[i] <= '0;
    end else begin
      done <= 1'b0;

      if (start) begin
        armed   <= 1'b1;
        active  <= 1'b0;
        window  <= long_window ? 9'd256 : 9'd64;
        entered <= '0;
        popped  <= '0;
        total   <= '0;
      end else if (armed && !invalid) begin
        armed          <= 1'b0;
        active         <= 1'b1;
        phase_previous <= phase;
      end else if (active) begin
        line[0] <= (entered < window) ? raw : 10'd0;
        for (int i = 1; i < SPAN; i++)
          line[i] <= line[i-1];

        if (entered < window) begin
          entered         <= entered + 9'd1;
          difference_last <= raw;
          phase_previous  <= invalid ? 10'((predicted >= TURN) ? predicted - TURN : predicted) : phase;
        end

        if (entered >= 9'(SPAN)) begin
          total     <= total + 18'(unwrapped);
          reference <= unwrapped;
          popped    <= popped + 9'd1;
          if (popped == window - 9'd1) begin
            active <= 1'b0;
            done   <= 1'b1;
          end
        end
      end
    end

endmodule
