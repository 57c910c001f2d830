// din = {cmp, en, clk}, dout = {ready, eq, !cal, trim ^ 5'b10000}. d_cosim lists each vector
// msb first and holds its outputs at zero until the first time step, so the off state is sent
// as all zeros and the netlist inverts cal and trim4 back.
module trim_sar_cosim #(parameter int BIT_CYCLES = 8, parameter int RELEASE_CYCLES = 8)
  (input logic [2:0] din, output logic [7:0] dout);

  logic [4:0] trim;
  logic cal, eq, ready;

  trim_sar #(.BIT_CYCLES(BIT_CYCLES), .RELEASE_CYCLES(RELEASE_CYCLES)) search
    (.clk(din[0]), .en(din[1]), .cmp(din[2]), .trim(trim), .cal(cal), .eq(eq), .ready(ready));

  assign dout = {ready, eq, !cal, trim ^ 5'b10000};

endmodule
