// Stored codes of the eight levels and the tile's level handshake.
module level_regs (
  input  logic               clk,
  input  logic               rst_n,

  // HANDSHAKE
  input  logic               level_request,    // asynchronous, synchronised here
  output logic               level_ack,
  output logic               request_pending,
  input  logic               take,             // requested level read on this edge

  // CONFIGURATION
  input  logic               config_write,
  input  logic [2:0]         config_level,
  input  logic [3:0]         config_fcw,
  output logic               fcw_error,

  // STORE
  input  logic               store,
  input  logic               invalidate,
  input  logic [2:0]         write_level,
  input  logic [3:0]         store_fcw,        // FCW the codes were found at
  input  logic [4:0]         store_band,
  input  logic [18:0]        store_integral,
  input  logic [7:0]         store_gain_integral,
  input  logic [7:0]         store_gain_proportional,
  input  logic [1:0]         store_range,
  input  logic signed [10:0] store_phase_offset,
  input  logic [17:0]        store_drift_gain, // word to fractional drift, calibration's own
  input  logic [25:0]        store_drift_mark, // ring drift at the store
  input  logic [7:0]         store_carry_gain, // drift to word, at the level's own side of mid code

  // READ
  input  logic [2:0]         read_level,
  output logic [3:0]         fcw,
  output logic [4:0]         band,
  output logic [18:0]        integral,
  output logic [7:0]         gain_integral,
  output logic [7:0]         gain_proportional,
  output logic [1:0]         range_code,
  output logic signed [10:0] phase_offset,
  output logic [17:0]        drift_gain,
  output logic [25:0]        drift_mark,
  output logic [7:0]         carry_gain,
  output logic               valid
);

  logic [3:0]         fcw_table [8];
  logic [4:0]         band_table_stored [8];
  logic [18:0]        integral_table [8];
  logic [7:0]         gain_integral_table [8];
  logic [7:0]         gain_proportional_table [8];
  logic [1:0]         range_table [8];
  logic signed [10:0] offset_table [8];
  logic [17:0]        drift_gain_table [8];
  logic [25:0]        drift_mark_table [8];
  logic [7:0]         carry_gain_table [8];
  logic [7:0]         valid_bits;
  logic [1:0]         request_sync;
  logic               config_good;

  // REQUEST
  // Only the request is synchronised. The tile holds level[2:0] until the
  // acknowledge, so the bus is read two cycles after the request at the earliest.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      request_sync <= '0;
      level_ack    <= 1'b0;
    end else begin
      request_sync <= {request_sync[0], level_request};
      if (take)
        level_ack <= 1'b1;
      else if (!request_sync[1])
        level_ack <= 1'b0;
    end

  assign request_pending = request_sync[1] && !level_ack;

  // CONFIGURATION
  // A new FCW clears the level's codes. An FCW outside 6..12 is refused and
  // fcw_error stays high until a good one is written.
  assign config_good = (config_fcw >= 4'd6) && (config_fcw <= 4'd12);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fcw_error <= 1'b0;
      for (int i = 0; i < 8; i++)
        fcw_table[i] <= 4'd6;
    end else if (config_write) begin
      fcw_error <= !config_good;
      if (config_good)
        fcw_table[config_level] <= config_fcw;
    end

  // CODES
  // Codes are kept only if the level's FCW did not change while they were found.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      valid_bits <= '0;
      for (int i = 0; i < 8; i++) begin
        band_table_stored[i]       <= '0;
        integral_table[i]          <= '0;
        gain_integral_table[i]     <= '0;
        gain_proportional_table[i] <= '0;
        range_table[i]             <= '0;
        offset_table[i]            <= '0;
        drift_gain_table[i]        <= '0;
        drift_mark_table[i]        <= '0;
        carry_gain_table[i]        <= '0;
      end
    end else begin
      if (store && store_fcw == fcw_table[write_level]) begin
        band_table_stored[write_level]       <= store_band;
        integral_table[write_level]          <= store_integral;
        gain_integral_table[write_level]     <= store_gain_integral;
        gain_proportional_table[write_level] <= store_gain_proportional;
        range_table[write_level]             <= store_range;
        offset_table[write_level]            <= store_phase_offset;
        drift_gain_table[write_level]        <= store_drift_gain;
        drift_mark_table[write_level]        <= store_drift_mark;
        carry_gain_table[write_level]        <= store_carry_gain;
        valid_bits[write_level]              <= 1'b1;
      end else if (invalidate)
        valid_bits[write_level] <= 1'b0;

      if (config_write && config_good)
        valid_bits[config_level] <= 1'b0;
    end

  // READ PORT
  assign fcw               = fcw_table[read_level];
  assign band              = band_table_stored[read_level];
  assign integral          = integral_table[read_level];
  assign gain_integral     = gain_integral_table[read_level];
  assign gain_proportional = gain_proportional_table[read_level];
  assign range_code        = range_table[read_level];
  assign phase_offset      = offset_table[read_level];
  assign drift_gain        = drift_gain_table[read_level];
  assign drift_mark        = drift_mark_table[read_level];
  assign carry_gain        = carry_gain_table[read_level];
  assign valid             = valid_bits[read_level];

endmodule
