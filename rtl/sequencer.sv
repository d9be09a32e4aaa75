// Start-up sequencer, calibrations and level changes.
module sequencer #(
  parameter int LATENCY = 2,             // decision edge to codes at the DCO, cycles
  parameter int HOLD_CYCLES = 16,        // ring held, bias filter bypassed
  parameter int BIAS_WAIT_CYCLES = 65536, // bypass open before band search, 262 us
  parameter int INTEGRAL_STEP = 16,      // integral code step for g_I, LSB
  parameter int REACH = 13,              // band search limit, 1/256 of the target
  parameter int LOCK_TIMEOUT = 2048,
  parameter int WAIT_LIMIT = 1024,       // cycles in COUNT or CLOSE_WAIT before FAIL
  parameter int RETRY_LIMIT = 3,         // calibrations of a level after its first, before FAIL
  parameter int ACQUIRE_CYCLES = 32,
  parameter int ALIGN_SETTLE = 128,
  parameter int ALIGN_WINDOW = 63,       // at most 63, the width of the ones count
  parameter int ALIGN_STEP = 64,         // first phase offset step, time units
  parameter int ALIGN_LIMIT = 48,        // offset steps before alignment gives up
  parameter int F_REF_KHZ = 250000,
  parameter int K_NOMINAL_KHZ = 2000,
  parameter int UNIT_NOMINAL_KHZ = 1000,
  parameter int I_MIN = 0,               // integral code range, for a drift-carried word
  parameter int I_MAX = 127,
  parameter int HEADROOM = 40            // predicted lock code offset from mid that tries the neighbour band
) (
  input  logic               clk,
  input  logic               rst_n,

  // OVERRIDE START
  input  logic               override_enable,
  input  logic [4:0]         override_band,
  input  logic [18:0]        override_integral,
  input  logic [7:0]         override_gain_integral,
  input  logic [7:0]         override_gain_proportional,
  input  logic [1:0]         override_range,
  input  logic [3:0]         override_fcw,
  input  logic signed [10:0] override_phase_offset,
  input  logic               override_tracking,

  // LEVELS
  input  logic               request_pending,
  input  logic [2:0]         level,
  output logic               take,
  output logic [2:0]         current_level,
  output logic [2:0]         write_level,      // level that store and invalidate act on
  input  logic [3:0]         stored_fcw,
  input  logic [4:0]         stored_band,
  input  logic [18:0]        stored_integral,
  input  logic [7:0]         stored_gain_integral,
  input  logic [7:0]         stored_gain_proportional,
  input  logic [1:0]         stored_range,
  input  logic signed [10:0] stored_phase_offset,
  input  logic               stored_valid,
  input  logic [17:0]        stored_drift_gain,
  input  logic [25:0]        stored_drift_mark,
  input  logic [7:0]         stored_carry_gain,
  output logic               store,
  output logic               invalidate,
  output logic [17:0]        store_drift_gain,
  output logic [25:0]        store_drift_mark,
  output logic [7:0]         store_carry_gain,

  // MEASUREMENTS
  input  logic               word_invalid,
  input  logic               align,
  input  logic               counter_done,
  input  logic [17:0]        counter_total,
  output logic               counter_start,
  output logic               counter_long,
  input  logic               lock_flag,
  input  logic               lock_lost,
  output logic               lock_clear,
  output logic               lock_fill,

  // CODES AND LOOP
  input  logic [18:0]        running_integral, // filter's integral word
  output logic               ring_en,
  output logic               bias_bypass,
  output logic [4:0]         band,
  output logic [1:0]         range_code,
  output logic [3:0]         loads,            // proportional loads while the loop is open
  output logic [18:0]        integral_word,    // integral word while the loop is open
  output logic               integral_load,    // integral word loaded into the closed loop
  output logic               closed,
  output logic               seed,
  output logic               filter_run,
  output logic               acquire,
  output logic               integral_hold,
  output logic [7:0]         gain_integral,
  output logic [7:0]         gain_proportional,
  output logic [3:0]         fcw,
  output logic               fcw_change,
  output logic signed [10:0] phase_offset,
  output logic               running,
  output logic               cal_fail
);

  // COUNT TARGETS
  // Steps counted over 256 cycles for the nominal integral step (2 x 16 LSB)
  // and for 14 nominal units, and g = nominal / measured in 2.6 format.
  localparam longint STEPS_256 = 256 * 18;
  localparam longint REFERENCE = longint'(F_REF_KHZ);
  localparam longint INTEGRAL_NUMERATOR =
    (64 * 2 * INTEGRAL_STEP * STEPS_256 * longint'(K_NOMINAL_KHZ) + REFERENCE / 2) / REFERENCE;
  localparam longint UNIT_NUMERATOR =
    (64 * 14 * STEPS_256 * longint'(UNIT_NOMINAL_KHZ) + REFERENCE / 2) / REFERENCE;
  // Range limits on the x1 count, at 1/sqrt(3) and 1/(3 sqrt(3)) of nominal, so
  // that the chosen range leaves g_P between 0.58 and 1.73.
  localparam longint UNIT_STEPS_X1000 = 14 * STEPS_256 * longint'(UNIT_NOMINAL_KHZ) * 1000;
  localparam int RANGE_LIMIT_1 = int'((UNIT_STEPS_X1000 + F_REF_KHZ * 866) / (F_REF_KHZ * 1732));
  localparam int RANGE_LIMIT_3 = int'((UNIT_STEPS_X1000 + F_REF_KHZ * 2598) / (F_REF_KHZ * 5196));
  localparam logic [18:0] MID_WORD = 19'(64 * 4096);
  // The bias wait runs on cycle and a count of its 4096-cycle wraps.
  localparam int BIAS_LAST = BIAS_WAIT_CYCLES - 1;
  localparam int BIAS_WRAPS = BIAS_LAST / 4096;
  localparam int BIAS_WRAP_BITS = (BIAS_WRAPS > 0) ? $clog2(BIAS_WRAPS + 1) : 1;
  localparam int RETRY_BITS = (RETRY_LIMIT > 0) ? $clog2(RETRY_LIMIT + 1) : 1;
  // Ring drift D is kept in units of K_nominal / (64 f_ref 2^16) of the ring's frequency, so that a
  // level's word moves by (D - its mark) FCW g_I / 2^16 word units. A word change goes back into D
  // through the level's measured integral count, as Delta word count_change DRIFT_NUMERATOR / FCW / 2^16.
  localparam longint DRIFT_NUMERATOR =
    ((64'd1 << 32) * REFERENCE + 64'd2 * INTEGRAL_STEP * STEPS_256 * 64 * longint'(K_NOMINAL_KHZ) / 2)
    / (64'd2 * INTEGRAL_STEP * STEPS_256 * 64 * longint'(K_NOMINAL_KHZ));
  localparam int WORD_MIN = I_MIN * 4096;
  localparam int WORD_MAX = I_MAX * 4096 + 4095;

  typedef enum logic [3:0] {
    HOLD, BIAS_WAIT, CODE_WAIT, COUNT, DIVIDE, CLOSE_WAIT, LOCK_WAIT,
    ALIGN_WAIT, ALIGN_COUNT, STORE, RUN, SELECT, FAIL
  } state_t;

  typedef enum logic [2:0] {
    SEARCH, SEARCH_ZERO, INTEGRAL_HIGH, INTEGRAL_LOW, UNIT_FAST, UNIT_SLOW
  } step_t;

  state_t             state;
  step_t              step;
  logic [11:0]        cycle;
  logic [BIAS_WRAP_BITS-1:0] bias_wraps;
  logic [4:0]         band_register;
  logic [1:0]         range_register;
  logic [3:0]         loads_register;
  logic [18:0]        word_register;
  logic [2:0]         hold_count;
  logic [5:0]         acquire_count;
  logic               tracking;
  logic               level_load;       // the gear runs after a load from stored codes
  logic [RETRY_BITS-1:0] retries;       // calibrations of the current level since its first

  // band search
  logic [2:0]         bit_index;
  logic [4:0]         accepted;
  logic [4:0]         best_band;
  logic [17:0]        best_error;
  logic signed [19:0] search_error;
  logic [17:0]        search_magnitude;
  logic [17:0]        best_error_next;
  logic [4:0]         best_band_next;
  logic [4:0]         accepted_next;
  logic [15:0]        target;
  logic               out_of_reach;
  logic               out_of_tuning;
  logic [17:0]        best_count;       // short count of the best band at mid code
  logic [17:0]        count_below;      // nearest band below the target
  logic [17:0]        count_above;      // nearest band above it
  logic [4:0]         band_below;
  logic [4:0]         band_above;
  logic               below_seen;
  logic               above_seen;
  logic [17:0]        best_count_next;

  // gain normalisation
  logic [17:0]        count_high;
  logic signed [18:0] count_change;
  logic               range_trial;
  logic [1:0]         divide_kind;
  logic               carry_dividing;   // carry gain division beside the unit counts
  logic [27:0]        remainder;
  logic [17:0]        divisor;
  logic [8:0]         quotient;
  logic [3:0]         divide_bit;
  logic [1:0]         range_choice;
  logic [27:0]        shifted_divisor;
  logic [7:0]         gain_result;

  // lock code side and band headroom
  logic               band_slow;        // best band below the target, so the level locks above mid code
  logic signed [20:0] count_up;         // mid code to 16 LSB above, long count
  logic signed [20:0] count_down;       // 16 LSB below to mid code
  logic signed [20:0] count_side;
  logic signed [20:0] count_other_side;
  logic signed [20:0] target_offset;
  logic signed [20:0] other_offset;
  logic               crowded;
  logic               other_nearer;
  logic               other_seen;
  logic [17:0]        other_count;
  logic [4:0]         other_band;
  logic               band_moved;       // the neighbour band was taken once in this calibration
  logic [17:0]        side_change;      // 32 LSB count of the side the level locks on

  // phase alignment
  logic [5:0]         ones;
  logic [5:0]         ones_total;
  logic [6:0]         align_step;
  logic [6:0]         align_step_next;
  logic               later;
  logic               later_previous;
  logic               align_started;
  logic [5:0]         align_count;
  logic               centred;
  logic               reversed;
  logic signed [11:0] offset_next;

  logic               override_good;

  // drift carried between levels
  logic signed [25:0] drift;            // D, wraps
  logic [18:0]        reference_word;   // word the running level started from
  logic [17:0]        level_drift_gain; // running level's word to D, 8 fractional bits
  logic [17:0]        integral_change;  // count change of the last integral step count
  logic [17:0]        drift_gain_new;
  logic [7:0]         level_carry_gain; // running level's drift to word, 2.6 format
  /* verilator lint_off UNUSEDSIGNAL */
  logic [41:0]        drift_gain_product;
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [19:0] word_change;
  logic signed [39:0] drift_product;
  logic signed [31:0] drift_step;
  logic signed [25:0] drift_step_clamped;
  logic signed [25:0] drift_since;
  logic [11:0]        word_scale;       // FCW times the carry gain of the level being loaded
  logic signed [38:0] carry_product;
  logic signed [22:0] carry;
  logic signed [23:0] carried_sum;
  logic [18:0]        carried_word;
  logic [18:0]        load_word;

  assign override_good = (override_fcw >= 4'd6) && (override_fcw <= 4'd12);

  // HELD CODES
  // While the ring is held the outputs show the preset codes, or band 0 at I = 64 after a failed search.
  assign ring_en       = (state != HOLD) && (state != FAIL);
  assign bias_bypass   = !ring_en;
  assign band          = (state == FAIL) ? 5'd0
                       : (state == HOLD) ? (override_enable ? override_band : 5'd16)
                       : band_register;
  assign range_code    = (state == FAIL) ? 2'd0
                       : (state == HOLD) ? (override_enable ? override_range : 2'd0)
                       : range_register;
  assign loads         = ring_en ? loads_register : 4'd7;
  assign integral_word = (state == FAIL) ? MID_WORD
                       : (state == HOLD) ? (override_enable ? override_integral : MID_WORD)
                       : word_register;

  // LOOP CONTROL
  // After any change of codes the loop and the counts ignore the latency plus
  // one cycle: a seed takes its sample LATENCY + 2 edges after the decision, a
  // count one edge later, and a level load holds the filter for LATENCY + 2 updates.
  assign seed          = (state == CLOSE_WAIT) && (cycle >= 12'(LATENCY + 1)) && !word_invalid;
  assign counter_start = (state == CODE_WAIT) && (cycle >= 12'(LATENCY + 1));
  assign counter_long  = (step != SEARCH) && (step != SEARCH_ZERO);
  assign filter_run    = seed || (closed && hold_count == 3'd0);
  assign acquire       = (seed && !tracking) || (acquire_count != 6'd0);
  // After a load from stored codes the integral word is already the level's own, and the first
  // intervals carry a phase step from the codes' arrival after the fref_s edge. The proportional
  // path alone pulls it in through the gear, so the integral word does not take it and then
  // hold it for its slow time constant.
  assign integral_hold = level_load && (acquire_count != 6'd0);
  assign lock_clear    = (seed && !tracking) || integral_load;
  assign lock_fill     = seed && tracking;
  assign running       = (state == RUN) && (hold_count == 3'd0);

  // SEARCH ARITHMETIC
  assign target           = 16'(1152 * int'(fcw));
  assign search_error     = 20'(counter_total) - 20'(target);
  assign search_magnitude = 18'((search_error < 0) ? -search_error : search_error);
  assign best_band_next   = (search_magnitude < best_error) ? band_register : best_band;
  assign best_error_next  = (search_magnitude < best_error) ? search_magnitude : best_error;
  assign accepted_next    = (step == SEARCH && counter_total <= 18'(target)) ? band_register : accepted;
  assign out_of_reach     = 28'(best_error_next) * 28'd256 > 28'(REACH) * 28'(target);
  assign best_count_next  = (search_magnitude < best_error) ? counter_total : best_count;

  // GAIN ARITHMETIC
  assign count_change    = 19'(count_high) - 19'(counter_total);
  assign range_choice    = (count_change >= 19'(RANGE_LIMIT_1)) ? 2'd0
                         : (count_change >= 19'(RANGE_LIMIT_3)) ? 2'd1 : 2'd2;
  assign shifted_divisor = 28'(divisor) << divide_bit;
  // The nearest band must lie within 60 integral LSB of the target, with the
  // LSB from the 32-LSB step just counted (a quarter of it per 64 cycles).
  assign out_of_tuning   = (count_change <= 19'sd0)
                        || (32'(best_error) * 32'd128 > 32'(unsigned'(count_change)) * 32'd60);
  assign gain_result     = (quotient > 9'd255) ? 8'd255 : (quotient == 9'd0) ? 8'd1 : quotient[7:0];

  // SIDE AND HEADROOM ARITHMETIC
  // The band search count at mid code, four times over for the long window, splits the gain counts
  // into the slopes above and below mid code. The tuning curve bends at mid code, so the drift carry
  // takes the slope of the side that the level locks on. A band whose lock code lies more than
  // HEADROOM from mid code leaves too little range for a drift, and the neighbour band across the
  // target is taken instead when its lock code lies nearer mid.
  assign band_slow        = best_count <= 18'(target);
  assign count_up         = 21'(count_high) - 21'({best_count, 2'b00});
  assign count_down       = 21'({best_count, 2'b00}) - 21'(counter_total);
  assign count_side       = band_slow ? count_up : count_down;
  assign count_other_side = band_slow ? count_down : count_up;
  assign other_seen       = band_slow ? above_seen : below_seen;
  assign other_count      = band_slow ? count_above : count_below;
  assign other_band       = band_slow ? band_above : band_below;
  assign target_offset    = band_slow ? 21'({target, 2'b00}) - 21'({best_count, 2'b00})
                                      : 21'({best_count, 2'b00}) - 21'({target, 2'b00});
  assign other_offset     = band_slow ? 21'({other_count, 2'b00}) - 21'({target, 2'b00})
                                      : 21'({target, 2'b00}) - 21'({other_count, 2'b00});
  assign crowded          = 42'(target_offset) * 42'sd16 > 42'(count_side) * 42'(HEADROOM);
  assign other_nearer     = 42'(other_offset) * 42'(count_side) < 42'(target_offset) * 42'(count_other_side);
  assign side_change      = (count_side > 21'sd0 && count_side < 21'sd131072) ? 18'(count_side) << 1
                          : (count_change > 19'sd0) ? 18'(count_change) : 18'd0;

  // ALIGNMENT ARITHMETIC
  // Ones mean clk_out rose before fref_s, so the offset grows and the output moves later. The step
  // halves at each reversal, which settles on the rising edge of clk_out. The falling edge also reads
  // as centred, and every step leads away from it, so a centred window counts only after a step.
  assign ones_total      = ones + 6'(align);
  assign centred         = (7'(ones_total) * 7'd2 >= 7'(ALIGN_WINDOW - ALIGN_WINDOW / 4))
                        && (7'(ones_total) * 7'd2 <= 7'(ALIGN_WINDOW + ALIGN_WINDOW / 4));
  assign later           = 7'(ones_total) * 7'd2 > 7'(ALIGN_WINDOW);
  assign reversed        = align_started && (later != later_previous);
  assign align_step_next = reversed ? align_step >> 1 : align_step;
  assign offset_next     = later ? 12'(phase_offset) + 12'(align_step_next)
                                 : 12'(phase_offset) - 12'(align_step_next);

  // DRIFT ARITHMETIC
  // A level left in lock adds its word's move since its start to D. A level loaded from its codes
  // takes the drift since its own store, so that a level not visited while the ring drifted starts
  // near its new code rather than from a word the gear would hold for 32 cycles.
  assign drift_gain_product = 42'(integral_change) * 42'(fcw_reciprocal(fcw));
  assign drift_gain_new     = (drift_gain_product[41:16] > 26'h3ffff) ? 18'h3ffff : drift_gain_product[33:16];
  assign word_change        = 20'(running_integral) - 20'(reference_word);
  assign drift_product      = 40'(word_change) * 40'(signed'({1'b0, level_drift_gain}));
  assign drift_step         = 32'((drift_product + 40'sd128) >>> 8);
  assign drift_step_clamped = (drift_step > 32'sd33554431) ? 26'sd33554431
                            : (drift_step < -32'sd33554431) ? -26'sd33554431 : 26'(drift_step);
  assign drift_since        = drift - signed'(stored_drift_mark);
  assign word_scale         = 12'(stored_fcw) * 12'(stored_carry_gain);
  assign carry_product      = 39'(drift_since) * 39'(signed'({1'b0, word_scale}));
  assign carry              = 23'((carry_product + 39'sd32768) >>> 16);
  assign carried_sum        = 24'(signed'({1'b0, stored_integral})) + 24'(carry);
  assign carried_word       = (carried_sum > 24'(WORD_MAX)) ? 19'(WORD_MAX)
                            : (carried_sum < 24'(WORD_MIN)) ? 19'(WORD_MIN) : 19'(carried_sum);
  // A carry under a quarter LSB is the spread of the written-back words (the fine window's cycle and the
  // dither), not a drift, so the level loads its own word. Its reference still takes the carry, so
  // that the drift is not counted again when the level writes back.
  assign load_word          = (carry < 23'sd1024 && carry > -23'sd1024) ? stored_integral : carried_word;
  assign store_drift_gain   = level_drift_gain;
  assign store_drift_mark   = drift;
  assign store_carry_gain   = level_carry_gain;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state             <= HOLD;
      step              <= SEARCH;
      cycle             <= '0;
      bias_wraps        <= '0;
      current_level     <= '0;
      write_level       <= '0;
      band_register     <= 5'd16;
      range_register    <= '0;
      loads_register    <= 4'd7;
      word_register     <= MID_WORD;
      integral_load     <= 1'b0;
      closed            <= 1'b0;
      hold_count        <= '0;
      acquire_count     <= '0;
      tracking          <= 1'b0;
      level_load        <= 1'b0;
      retries           <= '0;
      gain_integral     <= 8'd64;
      gain_proportional <= 8'd64;
      fcw               <= 4'd6;
      fcw_change        <= 1'b0;
      phase_offset      <= '0;
      cal_fail          <= 1'b0;
      take              <= 1'b0;
      store             <= 1'b0;
      invalidate        <= 1'b0;
      bit_index         <= '0;
      accepted          <= '0;
      best_band         <= '0;
      best_error        <= '1;
      count_high        <= '0;
      range_trial       <= 1'b0;
      divide_kind       <= '0;
      carry_dividing    <= 1'b0;
      remainder         <= '0;
      divisor           <= '0;
      quotient          <= '0;
      divide_bit        <= '0;
      ones              <= '0;
      align_step        <= '0;
      later_previous    <= 1'b0;
      align_started     <= 1'b0;
      align_count       <= '0;
      drift             <= '0;
      reference_word    <= MID_WORD;
      level_drift_gain  <= '0;
      integral_change   <= '0;
      level_carry_gain  <= 8'd64;
      best_count        <= '0;
      count_below       <= '0;
      count_above       <= '0;
      band_below        <= '0;
      band_above        <= '0;
      below_seen        <= 1'b0;
      above_seen        <= 1'b0;
      band_moved        <= 1'b0;
    end else begin
      take          <= 1'b0;
      store         <= 1'b0;
      invalidate    <= 1'b0;
      integral_load <= 1'b0;
      fcw_change    <= 1'b0;
      write_level   <= current_level;
      cycle         <= cycle + 12'd1;

      if (hold_count != 3'd0)
        hold_count <= hold_count - 3'd1;

      // The carry gain is divided while the unit counts run, so the calibration takes no longer.
      if (carry_dividing) begin
        if (divide_bit == 4'd15) begin
          level_carry_gain <= gain_result;
          carry_dividing   <= 1'b0;
        end else
          divide_step();
      end
      if (filter_run && !seed && acquire_count != 6'd0)
        acquire_count <= acquire_count - 6'd1;

      unique case (state)

        // START
        HOLD: begin
          band_register     <= band;
          range_register    <= range_code;
          word_register     <= integral_word;
          loads_register    <= 4'd7;
          closed            <= 1'b0;
          retries           <= '0;
          if (override_enable) begin
            gain_integral     <= override_gain_integral;
            gain_proportional <= override_gain_proportional;
            fcw               <= override_good ? override_fcw : 4'd6;
            phase_offset      <= override_phase_offset;
            tracking          <= override_tracking;
            state             <= CLOSE_WAIT;
            cycle             <= '0;
          end else if (cycle >= 12'(HOLD_CYCLES - 1)) begin
            tracking   <= 1'b0;
            state      <= BIAS_WAIT;
            cycle      <= '0;
            bias_wraps <= '0;
          end
        end

        BIAS_WAIT:
          if (bias_wraps == BIAS_WRAP_BITS'(BIAS_WRAPS) && cycle >= 12'(BIAS_LAST % 4096))
            calibrate();
          else if (cycle == 12'hfff)
            bias_wraps <= bias_wraps + BIAS_WRAP_BITS'(1);

        // COUNTS
        CODE_WAIT:
          if (counter_start) begin
            state <= COUNT;
            cycle <= '0;
          end

        // The counter stays armed until it sees a valid word, so COUNT has its own bound.
        COUNT:
          if (counter_done)
            unique case (step)
              SEARCH, SEARCH_ZERO: begin
                best_band  <= best_band_next;
                best_error <= best_error_next;
                best_count <= best_count_next;
                accepted   <= accepted_next;
                if (counter_total <= 18'(target)) begin
                  count_below <= counter_total;
                  band_below  <= band_register;
                  below_seen  <= 1'b1;
                end else begin
                  count_above <= counter_total;
                  band_above  <= band_register;
                  above_seen  <= 1'b1;
                end
                if (step == SEARCH && bit_index != 3'd0) begin
                  bit_index <= bit_index - 3'd1;
                  measure(accepted_next | (5'd1 << (bit_index - 3'd1)), word_register, 4'd7, 2'd0, SEARCH);
                end else if (step == SEARCH && accepted_next == 5'd0)
                  measure(5'd0, word_register, 4'd7, 2'd0, SEARCH_ZERO);
                else if (out_of_reach)
                  give_up();
                else
                  measure(best_band_next, MID_WORD + 19'(INTEGRAL_STEP * 4096), 4'd7, 2'd0, INTEGRAL_HIGH);
              end
              INTEGRAL_HIGH: begin
                count_high <= counter_total;
                measure(band_register, MID_WORD - 19'(INTEGRAL_STEP * 4096), 4'd7, 2'd0, INTEGRAL_LOW);
              end
              INTEGRAL_LOW:
                if (!band_moved && other_seen && other_band != band_register && count_up > 21'sd0
                    && count_down > 21'sd0 && crowded && other_nearer) begin
                  band_moved <= 1'b1;
                  best_count <= other_count;
                  best_error <= 18'((other_count > 18'(target)) ? other_count - 18'(target)
                                                                : 18'(target) - other_count);
                  measure(other_band, MID_WORD + 19'(INTEGRAL_STEP * 4096), 4'd7, 2'd0, INTEGRAL_HIGH);
                end else begin
                  integral_change <= side_change;
                  if (out_of_tuning)
                    give_up();
                  else
                    divide(2'd0, 20'(count_change));
                end
              UNIT_FAST: begin
                count_high <= counter_total;
                measure(band_register, MID_WORD, 4'd14, range_register, UNIT_SLOW);
              end
              default:
                if (range_trial && range_choice != 2'd0) begin
                  range_trial <= 1'b0;
                  measure(band_register, MID_WORD, 4'd0, range_choice, UNIT_FAST);
                end else
                  divide(2'd1, 20'(count_change));
            endcase
          else if (cycle >= 12'(WAIT_LIMIT - 1))
            give_up();

        // RESTORING DIVISION
        // Nine quotient bits, one a cycle, then g is clipped to 1..255.
        DIVIDE:
          if (divide_bit == 4'd15) begin
            if (divide_kind == 2'd0) begin
              gain_integral <= gain_result;
              divide(2'd2, 20'(integral_change));
              range_trial   <= 1'b1;
              measure(band_register, MID_WORD, 4'd0, 2'd0, UNIT_FAST);
            end else begin
              gain_proportional <= gain_result;
              word_register     <= MID_WORD;
              loads_register    <= 4'd7;
              state             <= CLOSE_WAIT;
              cycle             <= '0;
            end
          end else
            divide_step();

        // CLOSED LOOP
        CLOSE_WAIT:
          if (seed) begin
            closed        <= 1'b1;
            level_load    <= 1'b0;
            acquire_count <= tracking ? 6'd0 : 6'(ACQUIRE_CYCLES - 1);
            cycle         <= '0;
            if (override_enable)
              state <= RUN;
            else
              state <= LOCK_WAIT;
          end else if (cycle >= 12'(WAIT_LIMIT - 1))
            give_up();

        LOCK_WAIT:
          if (lock_lost || cycle >= 12'(LOCK_TIMEOUT - 1))
            recalibrate();
          else if (lock_flag) begin
            align_step    <= 7'(ALIGN_STEP);
            align_started <= 1'b0;
            align_count   <= '0;
            state         <= ALIGN_WAIT;
            cycle         <= '0;
          end

        // PHASE ALIGNMENT
        ALIGN_WAIT:
          if (lock_lost)
            recalibrate();
          else if (cycle >= 12'(ALIGN_SETTLE - 1)) begin
            ones  <= '0;
            state <= ALIGN_COUNT;
            cycle <= '0;
          end

        ALIGN_COUNT:
          if (lock_lost)
            recalibrate();
          else begin
            ones <= ones_total;
            if (cycle >= 12'(ALIGN_WINDOW - 1)) begin
              if ((centred && align_started) || (reversed && align_step == 7'd1)
                  || align_count == 6'(ALIGN_LIMIT - 1))
                state <= STORE;
              else begin
                phase_offset   <= (offset_next > 12'sd1023) ? 11'sd1023
                                : (offset_next < -12'sd1024) ? -11'sd1024 : 11'(offset_next);
                align_step     <= align_step_next;
                later_previous <= later;
                align_started  <= 1'b1;
                align_count    <= align_count + 6'd1;
                state          <= ALIGN_WAIT;
              end
              cycle <= '0;
            end
          end

        STORE: begin
          store            <= 1'b1;
          reference_word   <= running_integral;
          level_drift_gain <= drift_gain_new;
          retries          <= '0;
          state   <= RUN;
          cycle   <= '0;
        end

        // RUNNING
        // A level is taken only once the previous change has settled. Loss of lock, or no lock for
        // LOCK_TIMEOUT cycles, recalibrates the level, except in an override start.
        // A level left in lock writes back its running integral word and offset, so that it starts
        // from them when it is revisited after a drift. The store lands on the next edge, at the old
        // level through write_level, while SELECT reads the new one. A request for the running level
        // itself is only acknowledged, since SELECT would read the codes from before that store.
        RUN: begin
          if (lock_flag || hold_count != 3'd0)
            cycle <= '0;
          if (!override_enable && (lock_lost || cycle >= 12'(LOCK_TIMEOUT - 1))) begin
            invalidate <= 1'b1;
            recalibrate();
          end else if (!override_enable && request_pending && hold_count == 3'd0) begin
            take  <= 1'b1;
            store <= lock_flag;
            if (lock_flag) begin
              drift          <= drift + drift_step_clamped;
              reference_word <= running_integral;
            end
            if (level != current_level || !stored_valid) begin
              current_level <= level;
              retries       <= '0;
              state         <= SELECT;
            end
          end
        end

        // LEVEL CHANGE
        // Stored codes are loaded through their own strobe while the loop stays closed and R_R runs
        // on. The phase detector takes the new FCW and offset on the first interval at the new codes.
        SELECT:
          if (stored_valid) begin
            band_register     <= stored_band;
            range_register    <= stored_range;
            word_register     <= load_word;
            reference_word    <= carried_word;
            level_drift_gain  <= stored_drift_gain;
            level_carry_gain  <= stored_carry_gain;
            gain_integral     <= stored_gain_integral;
            gain_proportional <= stored_gain_proportional;
            phase_offset      <= stored_phase_offset;
            fcw               <= stored_fcw;
            fcw_change        <= 1'b1;
            integral_load     <= 1'b1;
            level_load        <= 1'b1;
            hold_count        <= 3'(LATENCY + 2);
            acquire_count     <= 6'(ACQUIRE_CYCLES);
            state             <= RUN;
            cycle             <= '0;
          end else
            calibrate();

        FAIL:
          if (request_pending) begin
            take          <= 1'b1;
            current_level <= level;
            cal_fail      <= 1'b0;
            state         <= HOLD;
            cycle         <= '0;
          end

        default:
          state <= HOLD;

      endcase
    end

  // DRIFT_NUMERATOR / FCW, 8 fractional bits
  function automatic logic [23:0] fcw_reciprocal(input logic [3:0] value);
    unique case (value)
      4'd6:    return 24'((DRIFT_NUMERATOR * 256 + 3) / 6);
      4'd7:    return 24'((DRIFT_NUMERATOR * 256 + 3) / 7);
      4'd8:    return 24'((DRIFT_NUMERATOR * 256 + 4) / 8);
      4'd9:    return 24'((DRIFT_NUMERATOR * 256 + 4) / 9);
      4'd10:   return 24'((DRIFT_NUMERATOR * 256 + 5) / 10);
      4'd11:   return 24'((DRIFT_NUMERATOR * 256 + 5) / 11);
      default: return 24'((DRIFT_NUMERATOR * 256 + 6) / 12);
    endcase
  endfunction

  // Codes for one count, applied on this edge.
  task automatic measure(input logic [4:0] band_value, input logic [18:0] word_value,
                         input logic [3:0] loads_value, input logic [1:0] range_value,
                         input step_t step_value);
    band_register  <= band_value;
    word_register  <= word_value;
    loads_register <= loads_value;
    range_register <= range_value;
    step           <= step_value;
    state          <= CODE_WAIT;
    cycle          <= '0;
  endtask

  task automatic divide(input logic [1:0] kind, input logic signed [19:0] value);
    divide_kind <= kind;
    divisor     <= (value > 20'sd0) ? 18'(value) : 18'd0;
    remainder   <= 28'((kind == 2'd1) ? UNIT_NUMERATOR : INTEGRAL_NUMERATOR)
                 + ((value > 20'sd0) ? 28'(value >>> 1) : 28'd0);
    quotient    <= (value > 20'sd0) ? 9'd0 : 9'd511;
    divide_bit  <= (value > 20'sd0) ? 4'd8 : 4'd15;
    if (kind == 2'd2)
      carry_dividing <= 1'b1;
    else
      state <= DIVIDE;
  endtask

  task automatic divide_step();
    if (shifted_divisor <= remainder) begin
      remainder            <= remainder - shifted_divisor;
      quotient[divide_bit] <= 1'b1;
    end
    divide_bit <= (divide_bit == 4'd0) ? 4'd15 : divide_bit - 4'd1;
  endtask

  // A level that loses lock or never locks is calibrated again at most RETRY_LIMIT times.
  task automatic recalibrate();
    if (int'(retries) >= RETRY_LIMIT)
      give_up();
    else begin
      retries <= retries + RETRY_BITS'(1);
      calibrate();
    end
  endtask

  // Ring held in FAIL, where requests are still taken.
  task automatic give_up();
    cal_fail      <= 1'b1;
    closed        <= 1'b0;
    level_load    <= 1'b0;
    acquire_count <= '0;
    state         <= FAIL;
    cycle         <= '0;
  endtask

  // Calibration of the current level, from band search with the loop open.
  task automatic calibrate();
    closed        <= 1'b0;
    fcw           <= stored_fcw;
    phase_offset  <= '0;
    bit_index     <= 3'd4;
    accepted      <= '0;
    best_band     <= 5'd16;
    best_error    <= '1;
    below_seen    <= 1'b0;
    above_seen    <= 1'b0;
    band_moved    <= 1'b0;
    range_trial   <= 1'b0;
    acquire_count <= '0;
    level_load    <= 1'b0;
    measure(5'd16, MID_WORD, 4'd7, 2'd0, SEARCH);
  endtask

endmodule
