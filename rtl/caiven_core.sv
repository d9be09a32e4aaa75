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
  parameter int LOCK_WINDOW = 2 * 16,   // |P| limit, sixteenths of a step
  parameter int LOSS_CYCLES = 4,
  parameter int LOSS_WINDOW = 6 * 16,
  parameter int HOLD_CYCLES = 16,
  parameter int BIAS_WAIT_CYCLES = 65536, // 262 us, 3.6 vbp filter time constants at ss
  parameter int REACH = 13,             // band search limit, 1/256 of the target
  parameter int LOCK_TIMEOUT = 2048,
  parameter int WAIT_LIMIT = 1024,      // cycles in a count or before the seed
  parameter int RETRY_LIMIT = 3,        // calibrations of a level after its first
  parameter int ALIGN_SETTLE = 128,     // four to six periods of the locked loop's slow cycle at ss
  parameter int ALIGN_WINDOW = 63,      // at most 63, the width of the ones count
  parameter int ALIGN_STEP = 64,        // time units of T_ref / 4608
  parameter int FINE_STEP = 8           // alignment flop's weight in the lock point, sixteenths
) (
  input  logic               clk_ref,
  input  logic               rst_n,
  input  logic [8:0]         state,
  input  logic [4:0]         count,
  input  logic               align,            // clk_out sampled at fref_s
  output logic [7:0]         cap,
  output logic [6:0]         wint,
  output logic [6:0]         wmain,
  output logic [14:0]        prop,             // high = load connected
  output logic [1:0]         range,            // thermometer: 00 x1, 01 x3, 11 x9
  output logic               ring_en,
  output logic               bias_bypass,
  input  logic               level_request,
  input  logic [2:0]         level,
  output logic               level_ack,
  input  logic               config_write,
  input  logic [2:0]         config_level,
  input  logic [3:0]         config_fcw,
  output logic               locked,
  output logic               cal_fail,
  output logic               fcw_error,
  output logic               rail,
  output logic               clamp,
  output logic               bubble,           // TDC word repaired or invalid
  output logic [18:0]        integral,         // I word
  output logic signed [13:0] phase_error,      // steps, 4 fractional bits
  input  logic               override_enable,
  input  logic [4:0]         override_band,
  input  logic [18:0]        override_integral,        // 7 integer and 12 fractional bits
  input  logic [7:0]         override_gain_integral,   // 2 integer and 6 fractional bits
  input  logic [7:0]         override_gain_proportional,
  input  logic [1:0]         override_range,           // 0 x1, 1 x3, 2 x9
  input  logic [3:0]         override_fcw,
  input  logic signed [10:0] override_phase_offset,    // time units of T_ref / 4608
  input  logic               override_tracking,
  input  logic [8:0]         override_reference_fraction  // sixteenths of a step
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
  // Timing exception: state, count and align are captured on the falling
  // clk_ref edge, 2 ns after fref_s, where the flop outputs are stable.
  logic [8:0] state_captured;
  logic [4:0] count_captured;
  logic       align_captured;

  always_ff @(negedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      state_captured <= '0;
      count_captured <= '0;
      align_captured <= 1'b0;
    end else begin
      state_captured <= state;
      count_captured <= count;
      align_captured <= align;
    end

  // LEVELS
  logic               take;
  logic               request_pending;
  logic [2:0]         current_level;
  logic [2:0]         write_level;
  logic               store;
  logic               invalidate;
  logic [3:0]         stored_fcw;
  logic [4:0]         stored_band;
  logic [18:0]        stored_integral;
  logic [7:0]         stored_gain_integral;
  logic [7:0]         stored_gain_proportional;
  logic [1:0]         stored_range;
  logic signed [10:0] stored_phase_offset;
  logic               stored_valid;
  logic [17:0]        stored_drift_gain;
  logic [25:0]        stored_drift_mark;
  logic [17:0]        store_drift_gain;
  logic [25:0]        store_drift_mark;
  logic [7:0]         stored_carry_gain;
  logic [7:0]         store_carry_gain;
  logic               config_error;

  logic [4:0]         band_code;
  logic [1:0]         range_code;
  logic [7:0]         gain_integral;
  logic [7:0]         gain_proportional;
  logic [3:0]         fcw_code;
  logic signed [10:0] offset_code;

  level_regs levels (
    .clk(clk_ref), .rst_n(reset_n),
    .level_request(level_request), .level_ack(level_ack),
    .request_pending(request_pending), .take(take),
    .config_write(config_write), .config_level(config_level), .config_fcw(config_fcw),
    .fcw_error(config_error),
    .store(store), .invalidate(invalidate), .write_level(write_level),
    .store_fcw(fcw_code), .store_band(band_code), .store_integral(integral),
    .store_gain_integral(gain_integral), .store_gain_proportional(gain_proportional),
    .store_range(range_code), .store_phase_offset(offset_code),
    .store_drift_gain(store_drift_gain), .store_drift_mark(store_drift_mark),
    .store_carry_gain(store_carry_gain),
    .read_level(current_level),
    .fcw(stored_fcw), .band(stored_band), .integral(stored_integral),
    .gain_integral(stored_gain_integral), .gain_proportional(stored_gain_proportional),
    .range_code(stored_range), .phase_offset(stored_phase_offset),
    .drift_gain(stored_drift_gain), .drift_mark(stored_drift_mark), .carry_gain(stored_carry_gain),
    .valid(stored_valid)
  );

  assign fcw_error = config_error
                   || (override_enable && (override_fcw < 4'd6 || override_fcw > 4'd12));

  // TDC
  logic [4:0] edge_steps;
  logic       repaired;
  logic       word_invalid;

  tdc_decode decode (
    .state(state_captured), .e(edge_steps), .bubble(repaired), .invalid(word_invalid)
  );

  // SEQUENCE
  logic [3:0]  loads_open;
  logic [18:0] integral_word;
  logic        integral_load;
  logic        closed;
  logic        seed;
  logic        filter_run;
  logic        acquire;
  logic        integral_hold;
  logic        fcw_change;
  logic        running;
  logic        counter_start;
  logic        counter_long;
  logic        counter_done;
  logic [17:0] counter_total;
  logic        lock_flag;
  logic        lock_lost;
  logic        lock_clear;
  logic        lock_fill;

  sequencer #(
    .LATENCY(LATENCY), .HOLD_CYCLES(HOLD_CYCLES), .BIAS_WAIT_CYCLES(BIAS_WAIT_CYCLES),
    .REACH(REACH), .LOCK_TIMEOUT(LOCK_TIMEOUT), .WAIT_LIMIT(WAIT_LIMIT), .RETRY_LIMIT(RETRY_LIMIT),
    .ACQUIRE_CYCLES(ACQUIRE_CYCLES),
    .ALIGN_SETTLE(ALIGN_SETTLE), .ALIGN_WINDOW(ALIGN_WINDOW), .ALIGN_STEP(ALIGN_STEP),
    .F_REF_KHZ(F_REF_KHZ), .K_NOMINAL_KHZ(K_NOMINAL_KHZ), .UNIT_NOMINAL_KHZ(UNIT_NOMINAL_KHZ),
    .I_MIN(I_MIN), .I_MAX(I_MAX)
  ) control (
    .clk(clk_ref), .rst_n(reset_n),
    .override_enable(override_enable), .override_band(override_band),
    .override_integral(override_integral), .override_gain_integral(override_gain_integral),
    .override_gain_proportional(override_gain_proportional), .override_range(override_range),
    .override_fcw(override_fcw), .override_phase_offset(override_phase_offset),
    .override_tracking(override_tracking),
    .request_pending(request_pending), .level(level), .take(take), .current_level(current_level),
    .write_level(write_level),
    .stored_fcw(stored_fcw), .stored_band(stored_band), .stored_integral(stored_integral),
    .stored_gain_integral(stored_gain_integral), .stored_gain_proportional(stored_gain_proportional),
    .stored_range(stored_range), .stored_phase_offset(stored_phase_offset),
    .stored_valid(stored_valid), .stored_drift_gain(stored_drift_gain),
    .stored_drift_mark(stored_drift_mark), .stored_carry_gain(stored_carry_gain),
    .store(store), .invalidate(invalidate),
    .store_drift_gain(store_drift_gain), .store_drift_mark(store_drift_mark),
    .store_carry_gain(store_carry_gain),
    .word_invalid(word_invalid), .align(align_captured),
    .counter_done(counter_done), .counter_total(counter_total),
    .counter_start(counter_start), .counter_long(counter_long),
    .lock_flag(lock_flag), .lock_lost(lock_lost), .lock_clear(lock_clear), .lock_fill(lock_fill),
    .ring_en(ring_en), .bias_bypass(bias_bypass), .band(band_code), .range_code(range_code),
    .running_integral(integral),
    .loads(loads_open), .integral_word(integral_word), .integral_load(integral_load),
    .closed(closed), .seed(seed), .filter_run(filter_run), .acquire(acquire),
    .integral_hold(integral_hold),
    .gain_integral(gain_integral), .gain_proportional(gain_proportional),
    .fcw(fcw_code), .fcw_change(fcw_change), .phase_offset(offset_code),
    .running(running), .cal_fail(cal_fail)
  );

  // PHASE
  // FCW and offset follow the codes through the latency, so the detector
  // switches on the first interval that the new codes drive.
  logic [3:0]         fcw_pipe [LATENCY + 1];
  logic signed [10:0] offset_pipe [LATENCY + 1];
  logic               switch_pipe [LATENCY + 1];
  logic signed [14:0] offset_product;
  logic signed [13:0] offset_steps;
  logic [8:0]         fraction;
  logic [9:0]         measured;
  logic signed [13:0] phase_now;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n)
      for (int i = 0; i <= LATENCY; i++) begin
        fcw_pipe[i]    <= 4'd6;
        offset_pipe[i] <= '0;
        switch_pipe[i] <= 1'b0;
      end
    else begin
      fcw_pipe[0]    <= fcw_code;
      offset_pipe[0] <= offset_code;
      switch_pipe[0] <= fcw_change;
      for (int i = 1; i <= LATENCY; i++) begin
        fcw_pipe[i]    <= fcw_pipe[i-1];
        offset_pipe[i] <= offset_pipe[i-1];
        switch_pipe[i] <= switch_pipe[i-1];
      end
    end

  // The offset is held in units of T_ref / 4608, a sixteenth of a step at
  // FCW 16, so it becomes sixteenths of a step at any FCW by FCW / 16.
  assign offset_product = 15'(offset_pipe[LATENCY]) * 15'(signed'({1'b0, fcw_pipe[LATENCY]}));
  assign offset_steps   = 14'((offset_product + 15'sd8) >>> 4);
  assign fraction       = override_enable ? override_reference_fraction : 9'd0;

  phase_detector #(.EDGE_ROTATE(EDGE_ROTATE)) detector (
    .clk(clk_ref), .rst_n(reset_n),
    .count(count_captured), .e(edge_steps), .invalid(word_invalid),
    .fcw(fcw_pipe[LATENCY]), .fcw_switch(switch_pipe[LATENCY]),
    .phase_offset(offset_steps), .reference_fraction(fraction),
    .seed(seed), .run(closed), .measured(measured), .phase_error(phase_now)
  );

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      phase_error <= '0;
      bubble      <= 1'b0;
    end else if (seed || closed) begin
      phase_error <= phase_now;
      bubble      <= repaired;
    end

  // COUNT
  frequency_counter counter (
    .clk(clk_ref), .rst_n(reset_n),
    .start(counter_start), .long_window(counter_long),
    .phase(measured), .invalid(word_invalid),
    .done(counter_done), .total(counter_total)
  );

  // FINE PHASE
  // Within half a TDC step of the lock point P can not see the phase, and its fraction is only the
  // level's offset. There the alignment flop takes over while the level runs in lock: the integral
  // path gets -FINE_STEP sixteenths when clk_out rose before fref_s and +FINE_STEP when after, both
  // into its word and as a one-cycle kick of its dither. The window is open at -8 so that an offset of
  // half a step leaves one TDC step inside it, not two. The proportional path gets zero inside the
  // window, because half a step is half a load at g_P = 1 and its sigma-delta would switch a load
  // every other cycle.
  logic               fine;
  logic signed [13:0] phase_filtered;
  logic signed [13:0] phase_proportional;
  assign fine               = running && lock_flag && !override_enable
                            && (phase_now <= 14'sd8) && (phase_now > -14'sd8);
  assign phase_filtered     = !fine ? phase_now : align_captured ? -14'(FINE_STEP) : 14'(FINE_STEP);
  assign phase_proportional = fine ? 14'sd0 : phase_now;

  // FILTER
  logic [6:0]        integral_code;
  logic signed [3:0] units;

  loop_filter #(
    .A_PPM(A_PPM), .F_REF_KHZ(F_REF_KHZ), .K_NOMINAL_KHZ(K_NOMINAL_KHZ),
    .UNIT_NOMINAL_KHZ(UNIT_NOMINAL_KHZ), .I_MIN(I_MIN), .I_MAX(I_MAX)
  ) filter (
    .clk(clk_ref), .rst_n(reset_n),
    .run(filter_run), .dither(seed || closed), .acquire(acquire), .hold(integral_hold),
    .load(integral_load || (!closed && !seed)), .load_value(integral_word),
    .phase_error(phase_filtered), .proportional_error(phase_proportional),
    .fine_error(fine ? phase_filtered : 14'sd0),
    .gain_integral(gain_integral), .gain_proportional(gain_proportional),
    .integral(integral),
    .integral_code(integral_code), .units(units), .rail(rail), .clamp(clamp)
  );

  // LOCK
  lock_detect #(
    .LOCK_CYCLES(LOCK_CYCLES), .LOCK_WINDOW(LOCK_WINDOW),
    .LOSS_CYCLES(LOSS_CYCLES), .LOSS_WINDOW(LOSS_WINDOW)
  ) lock (
    .clk(clk_ref), .rst_n(reset_n),
    .clear(lock_clear), .fill(lock_fill), .compare(filter_run),
    .phase_error(phase_now), .invalid(word_invalid), .clamp(clamp),
    .locked(lock_flag), .lost(lock_lost)
  );

  assign locked = lock_flag && running;

  // CODES
  // Sequencer codes pass one register before the output registers, and the
  // integral word one filter update, so every code reaches the DCO LATENCY
  // edges after the decision. While the ring is held the outputs show the
  // held codes directly.
  logic [4:0]  band_applied;
  logic [1:0]  range_applied;
  logic [3:0]  loads_applied;
  logic [7:0]  cap_held;
  logic [7:0]  cap_applied;
  logic [7:0]  cap_code;
  logic [6:0]  integral_out;
  logic [14:0] prop_code;
  logic [14:0] prop_next;
  logic [1:0]  range_out;
  logic [1:0]  range_held;
  logic [1:0]  range_next;
  logic [3:0]  loads;

  band_table held_lookup (.band(band_code), .cap(cap_held));
  band_table applied_lookup (.band(band_applied), .cap(cap_applied));

  assign range_held = {range_code == 2'd2 || range_code == 2'd3, range_code != 2'd0};
  assign range_next = {range_applied == 2'd2 || range_applied == 2'd3, range_applied != 2'd0};
  assign loads      = !ring_en ? 4'd7 : closed ? 4'(4'sd7 - units) : loads_applied;

  for (genvar j = 0; j < 15; j++) begin : thermometer
    assign prop_next[j] = (j < int'(loads));
  end

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      band_applied  <= '0;
      range_applied <= '0;
      loads_applied <= 4'd7;
      cap_code      <= '0;
      integral_out  <= '0;
      prop_code     <= '0;
      range_out     <= '0;
    end else begin
      band_applied  <= band_code;
      range_applied <= range_code;
      loads_applied <= loads_open;
      cap_code      <= ring_en ? cap_applied : cap_held;
      integral_out  <= !ring_en ? integral_word[18:12] : closed ? integral_code : integral[18:12];
      prop_code     <= prop_next;
      range_out     <= ring_en ? range_next : range_held;
    end

  assign cap         = ring_en ? cap_code : cap_held;
  assign wint        = ring_en ? integral_out : integral_word[18:12];
  assign wmain       = 7'd127 - wint;
  assign prop        = ring_en ? prop_code : 15'b000_0000_0111_1111;
  assign range       = ring_en ? range_out : range_held;

endmodule
