// Lock and loss-of-lock detection on the phase error.
module lock_detect #(
  parameter int LOCK_CYCLES = 32,
  parameter int LOCK_WINDOW = 2 * 16,   // |P| limit for lock, sixteenths of a step
  parameter int LOSS_CYCLES = 4,
  parameter int LOSS_WINDOW = 6 * 16,   // |P| limit for loss, sixteenths of a step
  parameter int INVALID_LIMIT = 3       // invalid words without LOCK_CYCLES valid ones between
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,     // count from zero
  input  logic               fill,      // count full, for a start in the tracking gear
  input  logic               compare,   // phase_error is used by the loop on this edge
  input  logic signed [13:0] phase_error,
  input  logic               invalid,
  input  logic               clamp,
  output logic               locked,
  output logic               lost       // one cycle
);

  localparam logic signed [13:0] INSIDE = 14'(LOCK_WINDOW);
  localparam logic signed [13:0] OUTSIDE = 14'(LOSS_WINDOW);

  logic [5:0] lock_count;
  logic [2:0] over_count;
  logic [1:0] invalid_count;
  logic [5:0] valid_run;
  logic       in_window;
  logic       out_window;
  logic       too_long;
  logic       too_many;
  logic       losing;

  assign in_window  = (phase_error <= INSIDE) && (phase_error >= -INSIDE);
  assign out_window = (phase_error > OUTSIDE) || (phase_error < -OUTSIDE);
  assign too_long   = out_window && (over_count == 3'(LOSS_CYCLES - 1));
  assign too_many   = invalid && (invalid_count == 2'(INVALID_LIMIT - 1));
  assign losing     = locked && compare && (too_long || too_many || clamp);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock_count    <= '0;
      over_count    <= '0;
      invalid_count <= '0;
      valid_run     <= '0;
      lost          <= 1'b0;
    end else begin
      lost <= losing;

      // LOCK COUNT
      // Once locked, only the loss conditions clear the count.
      if (fill)
        lock_count <= 6'(LOCK_CYCLES);
      else if (clear || losing)
        lock_count <= '0;
      else if (compare && !in_window && !locked)
        lock_count <= '0;
      else if (compare && !locked)
        lock_count <= lock_count + 6'd1;

      // LOSS COUNTS
      if (clear || fill || losing) begin
        over_count    <= '0;
        invalid_count <= '0;
        valid_run     <= '0;
      end else if (compare) begin
        over_count <= (out_window && locked) ? over_count + 3'd1 : 3'd0;
        if (invalid) begin
          invalid_count <= invalid_count + 2'd1;
          valid_run     <= '0;
        end else if (valid_run == 6'(LOCK_CYCLES - 1)) begin
          invalid_count <= '0;
          valid_run     <= '0;
        end else
          valid_run <= valid_run + 6'd1;
      end
    end

  assign locked = (lock_count == 6'(LOCK_CYCLES));

endmodule
