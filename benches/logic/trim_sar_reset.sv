`timescale 1ns / 1ns

module trim_sar_reset;

  localparam int HALF_PERIOD = 500;
  localparam int RESET_EDGES = 2;
  localparam logic [7:0] OFF_STATE = {5'b10000, 3'b100};

  logic clk = 1'b0;
  logic en = 1'b0;
  logic cmp = 1'b0;
  logic [4:0] trim;
  logic cal, eq, ready;

  // en tied high with the supply monitor's good low, through the and2 in ctrl
  logic pin_en = 1'b1;
  logic good = 1'b0;
  logic [4:0] gated_trim;
  logic gated_cal, gated_eq, gated_ready;

  int failures = 0;
  int unknown_before_clock;
  int unknown_outputs;

  trim_sar sar (.clk, .en, .cmp, .trim, .cal, .eq, .ready);
  trim_sar gated (.clk, .en(pin_en & good), .cmp, .trim(gated_trim), .cal(gated_cal), .eq(gated_eq), .ready(gated_ready));

  always #HALF_PERIOD clk = !clk;

  function automatic int unknown_bits(logic [7:0] value);
    int count = 0;
    for (int b = 0; b < 8; b++)
      if ($isunknown(value[b])) count++;
    return count;
  endfunction

  // an unknown bit is counted apart, not as a failure here
  task automatic check_off(string when);
    check_state(when, {trim, cal, eq, ready});
  endtask

  task automatic check_state(string when, logic [7:0] outputs);
    for (int b = 0; b < 8; b++)
      if (!$isunknown(outputs[b]) && outputs[b] !== OFF_STATE[b]) begin
        failures++;
        $display("failure: %s: {trim, cal, eq, ready} %b, expected %b", when, outputs, OFF_STATE);
        break;
      end
  endtask

  initial begin
    #1;
    unknown_before_clock = unknown_bits({trim, cal, eq, ready});
    check_off("before the first clock edge");

    repeat (RESET_EDGES) @(posedge clk);
    #(HALF_PERIOD / 2);
    unknown_outputs = unknown_bits({trim, cal, eq, ready});
    check_off($sformatf("after %0d clock edges with en low", RESET_EDGES));

    // gated instance from unknown states, then from a held code with ready high and from mid-search
    unknown_outputs += unknown_bits({gated_trim, gated_cal, gated_eq, gated_ready});
    check_state("gated, good low from power-up", {gated_trim, gated_cal, gated_eq, gated_ready});

    gated.code = 5'b01101;
    gated.closed = 1'b1;
    gated.released = 1'b1;
    gated.enable_sync = 2'b11;
    repeat (RESET_EDGES) @(posedge clk);
    #(HALF_PERIOD / 2);
    unknown_outputs += unknown_bits({gated_trim, gated_cal, gated_eq, gated_ready});
    check_state("gated, good low after a held code with ready high", {gated_trim, gated_cal, gated_eq, gated_ready});

    gated.searching = 1'b1;
    gated.position = 3'd2;
    gated.cycle = '0;
    gated.code = 5'b11100;
    gated.enable_sync = 2'b11;
    repeat (RESET_EDGES) @(posedge clk);
    #(HALF_PERIOD / 2);
    unknown_outputs += unknown_bits({gated_trim, gated_cal, gated_eq, gated_ready});
    check_state("gated, good low in the middle of a search", {gated_trim, gated_cal, gated_eq, gated_ready});

    // the search starts once good rises
    good = 1'b1;
    repeat (RESET_EDGES + 2) @(posedge clk);
    #(HALF_PERIOD / 2);
    if (gated_cal !== 1'b1 || gated_ready !== 1'b0 || !gated.searching) begin
      failures++;
      $display("failure: gated, no search after good rose: cal %b, ready %b", gated_cal, gated_ready);
    end

    $display("unknown_before_clock = %0d", unknown_before_clock);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
