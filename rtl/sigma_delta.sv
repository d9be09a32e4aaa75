// First-order sigma-delta that saturates at its output limits.
module sigma_delta #(
  parameter int WIDTH = 20,             // input, two's complement
  parameter int FRACTION = 12,          // fractional bits of the input
  parameter int OUT_WIDTH = 8,          // output, two's complement
  parameter int MINIMUM = 0,
  parameter int MAXIMUM = 127
) (
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic                        enable,
  input  logic signed [WIDTH-1:0]     value,
  output logic signed [OUT_WIDTH-1:0] code,
  output logic                        rail    // last output was clipped
);

  localparam int WIDE = WIDTH + 1;

  logic        [FRACTION-1:0] residue;
  logic signed [WIDE-1:0]      total;
  logic signed [WIDE-1:0]      whole;
  logic signed [OUT_WIDTH-1:0] clipped;
  logic                       over;
  logic                       under;

  // QUANTISER
  // The residue keeps only the fraction, so a clipped output never winds the
  // error up and the code holds at the limit instead of wrapping.
  assign total   = WIDE'(value) + WIDE'({1'b0, residue});
  assign whole   = total >>> FRACTION;
  assign over    = whole > WIDE'(MAXIMUM);
  assign under   = whole < WIDE'(MINIMUM);
  assign clipped = over  ? OUT_WIDTH'(MAXIMUM)
                 : under ? OUT_WIDTH'(MINIMUM)
                 : OUT_WIDTH'(whole);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      residue <= '0;
      code    <= '0;
      rail    <= 1'b0;
    end else if (enable) begin
      residue <= total[FRACTION-1:0];
      code    <= clipped;
      rail    <= over || under;
    end

endmodule
