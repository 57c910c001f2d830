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

  int failures = 0;
  int unknown_before_clock;
  int unknown_outputs;

  trim_sar sar (.clk, .en, .cmp, .trim, .cal, .eq, .ready);

  always #HALF_PERIOD clk = !clk;

  function automatic int unknown_bits(logic [7:0] value);
    int count = 0;
    for (int b = 0; b < 8; b++)
      if ($isunknown(value[b])) count++;
    return count;
  endfunction

  // an unknown bit is counted apart, not as a failure here
  task automatic check_off(string when);
    logic [7:0] outputs;
    outputs = {trim, cal, eq, ready};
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

    $display("unknown_before_clock = %0d", unknown_before_clock);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
