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

  logic [13:0] reference_phase;                 // R_R
  int          reference_next;
  int          variable_phase;                  // R_V
  int          edge_steps;
  int          tracking_error;
  int          seed_error;
  int          seed_phase;

  // VARIABLE PHASE
  // R_V = 18 * count - e, which is the sum of 18 times each count difference
  // modulo 32 less each change of e.
  always_comb begin
    edge_steps = int'(e) + EDGE_ROTATE % 18;
    if (edge_steps >= 18)
      edge_steps = edge_steps - 18;
    variable_phase = 16 * (18 * int'(count) - edge_steps);
    if (variable_phase < 0)
      variable_phase = variable_phase + MODULUS;
  end

  // REFERENCE PHASE
  always_comb begin
    reference_next = int'(reference_phase) + CYCLE * int'(fcw);
    if (reference_next >= MODULUS)
      reference_next = reference_next - MODULUS;
  end

  // TRACKING ERROR
  always_comb begin
    tracking_error = reference_next - variable_phase;
    if (tracking_error >= MODULUS / 2)
      tracking_error = tracking_error - MODULUS;
    else if (tracking_error < -MODULUS / 2)
      tracking_error = tracking_error + MODULUS;
  end

  // SEED
  // Only whole cycles are taken from R_V. The first error is the offset plus
  // e, wrapped to the nearest cycle (-9 to +9 steps).
  always_comb begin
    seed_error = int'(phase_offset) + 16 * edge_steps;
    for (int i = 0; i < 3; i++) begin
      if (seed_error >= CYCLE / 2)
        seed_error = seed_error - CYCLE;
      else if (seed_error < -CYCLE / 2)
        seed_error = seed_error + CYCLE;
    end
    seed_phase = variable_phase + seed_error;
    if (seed_phase < 0)
      seed_phase = seed_phase + MODULUS;
    else if (seed_phase >= MODULUS)
      seed_phase = seed_phase - MODULUS;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reference_phase <= '0;
    else if (seed)
      reference_phase <= 14'(seed_phase);
    else if (run)
      reference_phase <= 14'(reference_next);

  assign phase_error = seed ? 14'(seed_error) : 14'(tracking_error);

endmodule
