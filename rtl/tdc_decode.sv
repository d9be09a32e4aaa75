// Ring-state decoder for the merged TDC.
module tdc_decode (
  input  logic [8:0] state,   // state[i] = n[i] > n[i+1 mod 9]
  output logic [4:0] e,       // steps from fref_s to the next edge, 0..17
  output logic       bubble,  // word repaired or outside the 18 ring states
  output logic       invalid  // still outside the 18 ring states after repair
);

  logic [8:0] equal;
  logic [8:0] repaired;
  logic [8:0] row;
  logic       valid;

  // BUBBLE REPAIR
  // A bit that equals both neighbours can only come from a sampler error
  // away from the travelling edge, so it is flipped back before the lookup.
  for (genvar i = 0; i < 9; i++) begin : node
    assign equal[i]    = state[i] ~^ state[(i + 1) % 9];
    assign repaired[i] = state[i] ^ (equal[(i + 8) % 9] & equal[i]);
    assign row[8 - i]  = repaired[i];
  end

  // RING STATES
  // Rows read [0] to [8] as in Table 3.4 of Portable design of ADPLL for TV
  // applications. A word that is still invalid after repair gives e = 0 and
  // must not be used as a phase.
  logic [5:0] lookup;

  always_comb
    unique case (row)
      9'b101010101: lookup = {1'b1, 5'd0};
      9'b101010100: lookup = {1'b1, 5'd1};
      9'b101010110: lookup = {1'b1, 5'd2};
      9'b101010010: lookup = {1'b1, 5'd3};
      9'b101011010: lookup = {1'b1, 5'd4};
      9'b101001010: lookup = {1'b1, 5'd5};
      9'b101101010: lookup = {1'b1, 5'd6};
      9'b100101010: lookup = {1'b1, 5'd7};
      9'b110101010: lookup = {1'b1, 5'd8};
      9'b010101010: lookup = {1'b1, 5'd9};
      9'b010101011: lookup = {1'b1, 5'd10};
      9'b010101001: lookup = {1'b1, 5'd11};
      9'b010101101: lookup = {1'b1, 5'd12};
      9'b010100101: lookup = {1'b1, 5'd13};
      9'b010110101: lookup = {1'b1, 5'd14};
      9'b010010101: lookup = {1'b1, 5'd15};
      9'b011010101: lookup = {1'b1, 5'd16};
      9'b001010101: lookup = {1'b1, 5'd17};
      default:      lookup = {1'b0, 5'd0};
    endcase

  assign {valid, e} = lookup;
  assign bubble  = !valid || (repaired != state);
  assign invalid = !valid;

endmodule
