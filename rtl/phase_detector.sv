// Reference and variable phase, and the phase error in TDC steps.
module phase_detector #(
  parameter int EDGE_ROTATE = 0                // steps added to e, modulo 18
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [4:0]         count,            // captured counter
  input  logic [4:0]         e,                // decoded TDC
  input  logic [3:0]         fcw,              // accepted FCW
  input  logic signed [9:0]  phase_offset,     // steps, 4 fractional bits
  input  logic               seed,             // load R_R on this edge
  input  logic               run,              // advance R_R on this edge
  output logic signed [13:0] phase_error       // P, steps, 4 fractional bits
);

  // Phases are kept in sixteenths of a step modulo 32 DCO cycles (576 steps),
  // the span of the 5-bit counter.
  localparam int MODULUS = 576 * 16;
  localparam int CYCLE = 18 * 16;
  localparam int ROTATE = EDGE_ROTATE % 18;
  localparam int WRAP_WINDOW = 3;              // steps each side of the e wrap

  logic [13:0]        reference_phase;          // R_R
  int                 reference_sum;
  int                 reference_next;
  int                 edge_sum;
  int                 edge_steps;
  int                 variable_steps;
  int                 measured_phase;           // 18 * count - e
  logic [13:0]        measured_previous;
  logic [13:0]        variable_phase;           // R_V
  int                 increment_previous;
  int                 increment_raw;
  int                 increment;
  logic [4:0]         edge_previous;
  logic               near_wrap;
  int                 variable_sum;
  int                 variable_next;
  int                 difference;
  logic signed [13:0] tracking_error;
  int                 seed_error;
  int                 seed_sum;
  logic [13:0]        seed_phase;

  function automatic int nearest_cycle(int value);
    if (value >= CYCLE / 2)
      return value - CYCLE;
    else if (value < -CYCLE / 2)
      return value + CYCLE;
    return value;
  endfunction

  function automatic int nearest_turn(int value);
    if (value >= MODULUS / 2)
      return value - MODULUS;
    else if (value < -MODULUS / 2)
      return value + MODULUS;
    return value;
  endfunction

  // MEASURED PHASE
  assign edge_sum       = int'(e) + ROTATE;
  assign edge_steps     = (edge_sum >= 18) ? edge_sum - 18 : edge_sum;
  assign variable_steps = 16 * (18 * int'(count) - edge_steps);
  assign measured_phase = (variable_steps < 0) ? variable_steps + MODULUS : variable_steps;

  // VARIABLE PHASE
  // R_V sums the increments of the measured phase. Near the retime decision point, where e wraps, the
  // count can already hold a DCO edge that the TDC still reports ahead, which reads as a jump of a
  // whole cycle. There, and only there, an increment more than half a cycle from the one before is
  // moved by one cycle, so the count slip never reaches P while a real frequency offset still does.
  assign near_wrap        = (edge_steps <= WRAP_WINDOW) || (edge_steps >= 18 - WRAP_WINDOW)
                          || (edge_previous <= 5'(WRAP_WINDOW)) || (edge_previous >= 5'(18 - WRAP_WINDOW));
  assign increment_raw    = nearest_turn(measured_phase - int'(measured_previous));
  assign increment        = near_wrap ? increment_previous + nearest_cycle(increment_raw - increment_previous)
                          : increment_raw;
  assign variable_sum     = int'(variable_phase) + increment;
  assign variable_next    = (variable_sum >= MODULUS) ? variable_sum - MODULUS
                          : (variable_sum < 0) ? variable_sum + MODULUS : variable_sum;

  // REFERENCE PHASE
  assign reference_sum  = int'(reference_phase) + CYCLE * int'(fcw);
  assign reference_next = (reference_sum >= MODULUS) ? reference_sum - MODULUS : reference_sum;

  // TRACKING ERROR
  assign difference     = reference_next - variable_next;
  assign tracking_error = 14'(nearest_turn(difference));

  // SEED
  // Only whole cycles are taken from R_V. The first error is the offset plus
  // e, wrapped to the nearest cycle (-9 to +9 steps).
  assign seed_error = nearest_cycle(nearest_cycle(nearest_cycle(
                        int'(phase_offset) + 16 * edge_steps)));
  assign seed_sum   = measured_phase + seed_error;
  assign seed_phase = 14'((seed_sum < 0) ? seed_sum + MODULUS
                        : (seed_sum >= MODULUS) ? seed_sum - MODULUS
                        : seed_sum);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reference_phase    <= '0;
      variable_phase     <= '0;
      measured_previous  <= '0;
      increment_previous <= 0;
      edge_previous      <= '0;
    end else if (seed) begin
      reference_phase    <= seed_phase;
      variable_phase     <= 14'(measured_phase);
      measured_previous  <= 14'(measured_phase);
      increment_previous <= CYCLE * int'(fcw);
      edge_previous      <= 5'(edge_steps);
    end else if (run) begin
      reference_phase    <= 14'(reference_next);
      variable_phase     <= 14'(variable_next);
      measured_previous  <= 14'(measured_phase);
      increment_previous <= increment;
      edge_previous      <= 5'(edge_steps);
    end

  assign phase_error = seed ? 14'(seed_error) : tracking_error;

endmodule
