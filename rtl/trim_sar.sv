module trim_sar #(parameter int BIT_CYCLES = 8, parameter int RELEASE_CYCLES = 8)
  (input logic clk, input logic en, input logic cmp,
   output logic [4:0] trim, output logic cal, output logic eq, output logic ready);

  localparam int CYCLE_WIDTH = BIT_CYCLES > 1 ? $clog2(BIT_CYCLES) : 1;
  localparam int RELEASE_WIDTH = RELEASE_CYCLES > 1 ? $clog2(RELEASE_CYCLES) : 1;
  localparam logic [CYCLE_WIDTH-1:0] LAST_CYCLE = CYCLE_WIDTH'(BIT_CYCLES - 1);
  localparam logic [RELEASE_WIDTH-1:0] LAST_RELEASE = RELEASE_WIDTH'(RELEASE_CYCLES - 1);

  // every register is zero in the off state, because Verilator starts there and
  // a reset held from time zero acts only at the first clock edge
  logic [4:0] code;     // trim ^ 5'b10000
  logic closed;         // !cal
  logic searching;
  logic [2:0] position;
  logic [CYCLE_WIDTH-1:0] cycle;
  logic [RELEASE_WIDTH-1:0] release_count;
  logic equalize;
  logic released;
  logic [1:0] enable_sync;
  logic enabled;

  assign trim = code ^ 5'b10000;
  assign cal = !closed;
  assign eq = equalize;
  assign ready = released;
  assign enabled = enable_sync[1];

  // en is released through two flops, so that the search starts on one clock edge for every
  // register even when en rises within their recovery time
  always_ff @(posedge clk or negedge en) begin
    if (!en)
      enable_sync <= '0;
    else
      enable_sync <= {enable_sync[0], 1'b1};
  end

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      code <= '0;
      closed <= 1'b0;
      searching <= 1'b0;
      position <= '0;
      cycle <= '0;
      release_count <= '0;
      equalize <= 1'b0;
      released <= 1'b0;
    end else if (!searching && !closed) begin
      // start of the msb, its trial 1 is already in the code
      if (enabled) begin
        searching <= 1'b1;
        position <= 3'd4;
        cycle <= '0;
        equalize <= 1'b1;
      end
    end else if (searching) begin
      equalize <= 1'b0;
      if (cycle != LAST_CYCLE) begin
        cycle <= cycle + 1'b1;
      end else begin
        // cmp high means the code is too high, so the trial bit is cleared
        code[position] <= position == 3'd4 ? cmp : !cmp;
        cycle <= '0;
        if (position == 3'd0) begin
          searching <= 1'b0;
          closed <= 1'b1;
        end else begin
          position <= position - 1'b1;
          code[position - 1'b1] <= 1'b1;
          equalize <= 1'b1;
        end
      end
    end else if (!released) begin
      if (release_count == LAST_RELEASE)
        released <= 1'b1;
      else
        release_count <= release_count + 1'b1;
    end
  end

endmodule
