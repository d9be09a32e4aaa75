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

  logic [13:0]        reference_phase;          // R_R
  int                 reference_sum;
  int                 reference_next;
  int                 edge_sum;
  int                 edge_steps;
  int                 variable_steps;
  int                 variable_phase;           // R_V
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

  // VARIABLE PHASE
  // R_V = 18 * count - e, which is the sum of 18 times each count difference
  // modulo 32 less each change of e.
  assign edge_sum       = int'(e) + ROTATE;
  assign edge_steps     = (edge_sum >= 18) ? edge_sum - 18 : edge_sum;
  assign variable_steps = 16 * (18 * int'(count) - edge_steps);
  assign variable_phase = (variable_steps < 0) ? variable_steps + MODULUS : variable_steps;

  // REFERENCE PHASE
  assign reference_sum  = int'(reference_phase) + CYCLE * int'(fcw);
  assign reference_next = (reference_sum >= MODULUS) ? reference_sum - MODULUS : reference_sum;

  // TRACKING ERROR
  assign difference     = reference_next - variable_phase;
  assign tracking_error = 14'((difference >= MODULUS / 2) ? difference - MODULUS
                            : (difference < -MODULUS / 2) ? difference + MODULUS
                            : difference);

  // SEED
  // Only whole cycles are taken from R_V. The first error is the offset plus
  // e, wrapped to the nearest cycle (-9 to +9 steps).
  assign seed_error = nearest_cycle(nearest_cycle(nearest_cycle(
                        int'(phase_offset) + 16 * edge_steps)));
  assign seed_sum   = variable_phase + seed_error;
  assign seed_phase = 14'((seed_sum < 0) ? seed_sum + MODULUS
                        : (seed_sum >= MODULUS) ? seed_sum - MODULUS
                        : seed_sum);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reference_phase <= '0;
    else if (seed)
      reference_phase <= seed_phase;
    else if (run)
      reference_phase <= 14'(reference_next);

  assign phase_error = seed ? 14'(seed_error) : tracking_error;

endmodule
