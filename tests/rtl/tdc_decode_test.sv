// Decoder check against the ring states of the merged TDC.
module tdc_decode_test;

  logic [8:0] state;
  logic [4:0] e;
  logic       bubble;
  logic       invalid;
  int         passed = 0;
  int         failed = 0;

  tdc_decode decode (.state(state), .e(e), .bubble(bubble), .invalid(invalid));

  // Table 3.4 of Portable design of ADPLL for TV applications, rows written
  // [0] to [8]. The rows the table elides (e = 3..7 and 10..14) follow its
  // rule of one node changing per step.
  string rows [18] = '{
    "101010101", "101010100", "101010110", "101010010", "101011010",
    "101001010", "101101010", "100101010", "110101010", "010101010",
    "010101011", "010101001", "010101101", "010100101", "010110101",
    "010010101", "011010101", "001010101"
  };

  function automatic logic [8:0] word(string row);
    logic [8:0] bits;
    for (int i = 0; i < 9; i++)
      bits[i] = (row[i] == "1");
    return bits;
  endfunction

  function automatic string text(logic [8:0] bits);
    string row = "";
    for (int i = 0; i < 9; i++)
      row = {row, bits[i] ? "1" : "0"};
    return row;
  endfunction

  task automatic check(string name, logic [8:0] value, int expected_e, logic expected_bubble,
                       logic expected_invalid = 1'b0);
    state = value;
    #1;
    if (e === 5'(expected_e) && bubble === expected_bubble && invalid === expected_invalid)
      passed++;
    else begin
      failed++;
      $display("FAIL %s: state[0:8]=%s e=%0d bubble=%b invalid=%b, expected e=%0d bubble=%b invalid=%b",
               name, text(value), e, bubble, invalid, expected_e, expected_bubble, expected_invalid);
    end
  endtask

  initial begin
    // TABLE ROWS
    for (int k = 0; k < 18; k++)
      check($sformatf("table row e=%0d", k), word(rows[k]), k, 1'b0);

    // ONE NODE PER STEP
    for (int k = 1; k <= 18; k++) begin
      logic [8:0] change;
      int         nodes;
      change = word(rows[k % 18]) ^ word(rows[k - 1]);
      nodes = 0;
      for (int i = 0; i < 9; i++)
        nodes += int'(change[i]);
      if (nodes != 1) begin
        failed++;
        $display("FAIL rows %0d and %0d differ in %0d nodes", k - 1, k % 18, nodes);
      end
    end

    // BUBBLES
    // One sampler wrong away from the edge: repaired to the true state.
    check("bubble at node 4, e=0", word("101000101"), 0, 1'b1);
    check("bubble at node 5, e=9", word("010100010"), 9, 1'b1);
    check("bubble at node 1, e=12", word("000101101"), 12, 1'b1);

    // Unrepairable words are flagged invalid.
    check("all low", 9'b000000000, 0, 1'b1, 1'b1);
    check("all high", 9'b111111111, 0, 1'b1, 1'b1);
    check("three edges", word("100100100"), 0, 1'b1, 1'b1);

    if (failed == 0)
      $display("PASS tdc_decode (%0d checks)", passed);
    $finish;
  end

endmodule
