// Caiven loop logic on the reference clock.
module caiven_core #(
  parameter int A_PPM = 72000,
  parameter int F_REF_KHZ = 250000,
  parameter int K_NOMINAL_KHZ = 2000,
  parameter int UNIT_NOMINAL_KHZ = 1000,
  parameter int I_MIN = 0,
  parameter int I_MAX = 127,
  parameter int EDGE_ROTATE = 0,        // TDC edge alignment to ckr, steps
  parameter int LATENCY = 2,            // fref_s edge to new codes, cycles
  parameter int ACQUIRE_CYCLES = 32,
  parameter int LOCK_CYCLES = 32,
  parameter int LOCK_WINDOW = 2 * 16    // |P| limit, sixteenths of a step
) (
  input  logic               clk_ref,
  input  logic               rst_n,
  input  logic [8:0]         state,
  input  logic [4:0]         count,
  input  logic [4:0]         band,
  input  logic [18:0]        integral_preset,  // 7 integer and 12 fractional bits
  input  logic [7:0]         gain,             // 2 integer and 6 fractional bits
  input  logic [1:0]         range,
  input  logic [3:0]         fcw,
  input  logic signed [9:0]  phase_offset,     // steps, 4 fractional bits
  output logic [7:0]         cap,
  output logic [6:0]         wint,
  output logic [6:0]         wmain,
  output logic [14:0]        prop,             // high = load connected
  output logic               ring_en,
  output logic               fcw_error,
  output logic               locked,
  output logic               rail,
  output logic               clamp,
  output logic               bubble,           // TDC word repaired or invalid
  output logic [18:0]        integral,         // I word
  output logic signed [13:0] phase_error       // steps, 4 fractional bits
);

  // RESET
  // Asserted asynchronously, released on a rising clk_ref edge.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // CAPTURE
  // Timing exception: state and count are captured on the falling clk_ref
  // edge, 2 ns after fref_s, where the sampler and counter outputs are stable.
  logic [8:0] state_captured;
  logic [4:0] count_captured;

  always_ff @(negedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      state_captured <= '0;
      count_captured <= '0;
    end else begin
      state_captured <= state;
      count_captured <= count;
    end

  // FCW
  logic [3:0] fcw_accepted;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      fcw_accepted <= 4'd12;
      fcw_error    <= 1'b0;
    end else if (fcw >= 4'd6 && fcw <= 4'd12) begin
      fcw_accepted <= fcw;
      fcw_error    <= 1'b0;
    end else
      fcw_error    <= 1'b1;

  // SEQUENCE
  // The ring is released on the first edge. The loop then ignores the code
  // latency plus one cycle of measurements before R_R is seeded.
  typedef enum logic [1:0] {HOLD, SETTLE, CLOSED} mode_t;
  mode_t      sequence_state;
  logic [5:0] cycle_count;
  logic       seed;
  logic       closed;
  logic       acquire;

  assign seed   = (sequence_state == SETTLE) && (cycle_count == 6'(LATENCY + 1));
  assign closed = (sequence_state == CLOSED);

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      sequence_state <= HOLD;
      cycle_count    <= '0;
    end else begin
      unique case (sequence_state)
        HOLD: begin
          sequence_state <= SETTLE;
          cycle_count    <= '0;
        end
        SETTLE: begin
          cycle_count <= cycle_count + 6'd1;
          if (seed) begin
            sequence_state <= CLOSED;
            cycle_count    <= 6'd1;
          end
        end
        default:
          if (cycle_count < 6'(ACQUIRE_CYCLES))
            cycle_count <= cycle_count + 6'd1;
      endcase
    end

  assign ring_en = (sequence_state != HOLD);
  assign acquire = seed || (closed && cycle_count < 6'(ACQUIRE_CYCLES));

  // PHASE
  logic [4:0]         edge_steps;
  logic               repaired;
  logic signed [13:0] phase_now;

  tdc_decode decode (
    .state(state_captured), .e(edge_steps), .bubble(repaired)
  );

  phase_detector #(.EDGE_ROTATE(EDGE_ROTATE)) detector (
    .clk(clk_ref), .rst_n(reset_n),
    .count(count_captured), .e(edge_steps), .fcw(fcw_accepted),
    .phase_offset(phase_offset), .seed(seed), .run(closed),
    .phase_error(phase_now)
  );

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      phase_error <= '0;
      bubble      <= 1'b0;
    end else if (seed || closed) begin
      phase_error <= phase_now;
      bubble      <= repaired;
    end

  // FILTER
  logic [6:0]        integral_code;
  logic signed [3:0] units;
  logic              filter_active;

  loop_filter #(
    .A_PPM(A_PPM), .F_REF_KHZ(F_REF_KHZ), .K_NOMINAL_KHZ(K_NOMINAL_KHZ),
    .UNIT_NOMINAL_KHZ(UNIT_NOMINAL_KHZ), .I_MIN(I_MIN), .I_MAX(I_MAX)
  ) filter (
    .clk(clk_ref), .rst_n(reset_n),
    .enable(seed || closed), .acquire(acquire),
    .phase_error(phase_now), .gain(gain), .range(range),
    .integral_preset(integral_preset), .integral(integral),
    .integral_code(integral_code), .units(units), .rail(rail), .clamp(clamp)
  );

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n)
      filter_active <= 1'b0;
    else if (seed)
      filter_active <= 1'b1;

  // LOCK
  localparam logic signed [13:0] WINDOW = 14'(LOCK_WINDOW);

  logic [5:0] lock_count;
  logic       in_window;

  assign in_window = (phase_error <= WINDOW) && (phase_error >= -WINDOW);

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n)
      lock_count <= '0;
    else if (!closed || !in_window)
      lock_count <= '0;
    else if (lock_count < 6'(LOCK_CYCLES))
      lock_count <= lock_count + 6'd1;

  assign locked = (lock_count == 6'(LOCK_CYCLES));

  // CODES
  // Registered once more after the filter, so new codes reach the DCO two
  // cycles after the fref_s edge they answer. Presets drive the outputs
  // while the ring is held.
  logic [7:0]  cap_preset;
  logic [6:0]  integral_next_code;
  logic [3:0]  loads;
  logic [7:0]  cap_code;
  logic [6:0]  integral_out;
  logic [14:0] prop_code;
  logic [14:0] prop_next;

  band_table table_lookup (.band(band), .cap(cap_preset));

  assign integral_next_code = filter_active ? integral_code : integral_preset[18:12];
  assign loads = filter_active ? 4'(4'sd7 - units) : 4'd7;

  for (genvar j = 0; j < 15; j++) begin : thermometer
    assign prop_next[j] = (j < int'(loads));
  end

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      cap_code     <= '0;
      integral_out <= '0;
      prop_code    <= '0;
    end else begin
      cap_code     <= cap_preset;
      integral_out <= integral_next_code;
      prop_code    <= prop_next;
    end

  assign cap   = ring_en ? cap_code : cap_preset;
  assign wint  = ring_en ? integral_out : integral_preset[18:12];
  assign wmain = 7'd127 - wint;
  assign prop  = ring_en ? prop_code : 15'b000_0000_0111_1111;

endmodule
