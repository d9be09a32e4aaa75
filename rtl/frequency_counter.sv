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
  localparam int SPAN = 5;            // differences in the median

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
  logic [9:0]  middle;
  logic [10:0] pairs [SPAN];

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

  // MEDIAN OF THE FIRST FIVE PAIRS
  // Sums of adjacent differences, the first and last closing the ring, so that a count slipping on
  // alternate samples cancels in every sum. The element with two smaller ones (ties broken by
  // position) is the median, and half of it is the reference of the first difference.
  always_comb begin
    pairs[0] = 11'(line[SPAN-1]) + 11'(line[0]);
    for (int i = 1; i < SPAN; i++)
      pairs[i] = 11'(line[i-1]) + 11'(line[i]);
    middle = 10'(pairs[0] >> 1);
    for (int i = 0; i < SPAN; i++) begin
      int below;
      below = 0;
      for (int j = 0; j < SPAN; j++)
        if (j != i && (pairs[j] < pairs[i] || (pairs[j] == pairs[i] && j < i)))
          below++;
      if (below == SPAN / 2)
        middle = 10'(pairs[i] >> 1);
    end
  end

  // DIFFERENCES
  // An invalid word repeats the last difference and moves the previous phase on by it.
  assign raw       = invalid ? difference_last
                   : (phase >= phase_previous) ? phase - phase_previous
                   : 10'(int'(phase) - int'(phase_previous) + TURN);
  assign predicted = int'(phase_previous) + int'(difference_last);

  // UNWRAPPING
  // The first difference is unwrapped against the median of the first five,
  // every later one against the difference before it.
  assign base      = (popped == '0) ? int'(middle) : int'(reference);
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
