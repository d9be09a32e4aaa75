// Reference and variable phase, and the phase error in TDC steps.
module phase_detector #(
  parameter int EDGE_ROTATE = 0                // steps added to e, modulo 18
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [4:0]         count,            // captured counter
  input  logic [4:0]         e,                // decoded TDC
  input  logic               invalid,          // word not one of the 18 states
  input  logic [3:0]         fcw,              // FCW of the interval just measured
  input  logic               fcw_switch,       // first interval at a new FCW
  input  logic signed [13:0] phase_offset,     // sixteenths of a step at fcw
  input  logic [8:0]         reference_fraction,  // R_R fraction at the seed, sixteenths
  input  logic               seed,             // load R_R on this edge
  input  logic               run,              // advance R_R on this edge
  output logic [9:0]         measured,         // 18 * count - e, steps modulo 576
  output logic signed [13:0] phase_error       // P, sixteenths of a step
);

  // Phases are kept in sixteenths of a step modulo 32 DCO cycles (576 steps),
  // the span of the 5-bit counter.
  // Every phase below fits 16 signed bits, which keeps the adders short.
  typedef logic signed [15:0] phase_t;

  localparam phase_t MODULUS = 576 * 16;
  localparam phase_t CYCLE = 18 * 16;
  localparam phase_t HALF_TURN = 288 * 16;
  localparam phase_t HALF_CYCLE = 9 * 16;
  localparam phase_t ROTATE = phase_t'(EDGE_ROTATE % 18);
  localparam phase_t STEPS = 18;
  localparam phase_t SIXTEENTHS = 16;

  logic [13:0] reference_phase;                // R_R
  logic [13:0] variable_phase;                 // R_V
  logic [13:0] measured_previous;
  phase_t      increment_previous;
  phase_t      offset_previous;

  phase_t      edge_sum;
  phase_t      edge_steps;
  phase_t      measured_steps;
  phase_t      measured_phase;
  phase_t      predicted_increment;
  phase_t      predicted_phase;
  phase_t      increment_raw;
  phase_t      increment;
  phase_t      variable_next;
  phase_t      reference_next;
  phase_t      offset;
  phase_t      offset_change;
  phase_t      offset_cycles;
  phase_t      seed_error;
  logic [13:0] seed_phase;

  // True modulo of a cycle, into -144..143 sixteenths, for |value| up to 48
  // cycles. The division by 18 is a multiply by 3641/2^16, which is exact
  // over this span.
  function automatic phase_t nearest_cycle(phase_t value);
    logic [14:0] shifted;
    logic [10:0] steps;
    logic [6:0]  quotient;
    logic [3:0]  fraction;
    logic [10:0] remainder;
    shifted   = 15'(value + HALF_CYCLE + 16'sd13824);
    steps     = 11'(shifted >> 4);
    fraction  = 4'(shifted);
    quotient  = 7'((23'(steps) * 23'd3641) >> 16);
    remainder = steps - 11'(18 * quotient);
    return SIXTEENTHS * phase_t'(remainder) + phase_t'(fraction) - HALF_CYCLE;
  endfunction

  function automatic phase_t nearest_turn(phase_t value);
    if (value >= HALF_TURN)
      return value - MODULUS;
    else if (value < -HALF_TURN)
      return value + MODULUS;
    return value;
  endfunction

  function automatic phase_t modulo_turn(phase_t value);
    if (value >= MODULUS)
      return value - MODULUS;
    else if (value < 0)
      return value + MODULUS;
    return value;
  endfunction

  // MEASURED PHASE
  assign edge_sum       = phase_t'(e) + ROTATE;
  assign edge_steps     = (edge_sum >= 18) ? edge_sum - 18 : edge_sum;
  assign measured_steps = STEPS * phase_t'(count) - edge_steps;
  assign measured       = 10'((measured_steps < 0) ? measured_steps + 16'sd576 : measured_steps);
  assign measured_phase = SIXTEENTHS * phase_t'(measured);

  // VARIABLE PHASE
  // Near the retime decision point the count can already hold a DCO edge that the TDC still reports
  // ahead. That point sits a few steps from the e wrap, by an amount that EDGE_ROTATE matches at one
  // buffer delay and one FCW only, so every increment more than half a cycle from the predicted one
  // is moved by whole cycles, wherever e lies. The prediction is the previous increment, or on the
  // first interval at a new FCW that FCW's, because the old increment differs from it by whole
  // cycles. The codes reach the ring after the fref_s edge, so that interval also carries a few
  // steps at the old frequency, which pass. An invalid word takes the prediction.
  assign predicted_increment = fcw_switch ? CYCLE * phase_t'(fcw) : increment_previous;
  assign predicted_phase = modulo_turn(phase_t'(measured_previous) + predicted_increment);
  assign increment_raw   = nearest_turn(measured_phase - phase_t'(measured_previous));

  assign increment = invalid ? predicted_increment
                   : predicted_increment + nearest_cycle(increment_raw - predicted_increment);

  assign variable_next = modulo_turn(phase_t'(variable_phase) + increment);

  // REFERENCE PHASE AND ERROR
  // The offset stands for delays fixed in time, so it is taken off P every
  // cycle and never folded into R_R.
  // Alignment can leave a level's offset beyond half a DCO cycle, on the same
  // clk_out edge one cycle away. On a switch R_R therefore takes the whole cycles
  // of the offset change, so the loop never slews a cycle to reach the new level.
  assign offset         = phase_t'(phase_offset);
  assign offset_change  = offset - offset_previous;
  assign offset_cycles  = fcw_switch ? offset_change - nearest_cycle(offset_change) : '0;
  assign reference_next = modulo_turn(phase_t'(reference_phase) + CYCLE * phase_t'(fcw) + offset_cycles);

  // SEED
  // R_R takes its whole cycles from R_V and its fraction from the preload, so
  // the first error lies within half a cycle.
  assign seed_error = nearest_cycle(phase_t'(reference_fraction) + SIXTEENTHS * edge_steps - offset);
  assign seed_phase = 14'(modulo_turn(measured_phase + offset + seed_error));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reference_phase    <= '0;
      variable_phase     <= '0;
      measured_previous  <= '0;
      increment_previous <= 0;
      offset_previous    <= 0;
    end else if (seed) begin
      reference_phase    <= seed_phase;
      variable_phase     <= 14'(measured_phase);
      measured_previous  <= 14'(measured_phase);
      increment_previous <= CYCLE * phase_t'(fcw);
      offset_previous    <= offset;
    end else if (run) begin
      reference_phase    <= 14'(reference_next);
      variable_phase     <= 14'(variable_next);
      measured_previous  <= 14'(invalid ? predicted_phase : measured_phase);
      increment_previous <= fcw_switch ? predicted_increment : increment;
      offset_previous    <= offset;
    end

  assign phase_error = seed ? 14'(seed_error)
                     : 14'(nearest_turn(reference_next - variable_next - offset));

endmodule
