`timescale 1ns / 1ns

module trim_sar_bench;

  localparam int BIT_CYCLES = 8;
  localparam int RELEASE_CYCLES = 8;
  localparam int HALF_PERIOD = 500;
  localparam int QUARTER_PERIOD = 250;
  localparam logic [4:0] OFF_CODE = 5'b10000;

  // edges count the rising clock edges since en rose, and the first one after en's two
  // synchronizer flops starts the msb
  localparam int SYNC_EDGES = 2;
  localparam int SEARCH_EDGES = 5 * BIT_CYCLES;
  localparam int READY_EDGE = SYNC_EDGES + SEARCH_EDGES + 1 + RELEASE_CYCLES;
  localparam int LAST_EDGE = READY_EDGE + 4;

  localparam int RESET_EDGES = 3;
  localparam int HOLD_CYCLES = 256;
  localparam int STOP_CYCLES = 20 * BIT_CYCLES;
  // a case takes about 1100 half periods
  localparam int CASE_TICKS = 4000;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic clock_running = 1'b1;
  logic scramble = 1'b0;
  logic [15:0] noise = 16'hace1;
  int trip = 0;
  int weight [5];
  int level;
  logic cmp;
  logic [4:0] trim;
  logic cal, eq, ready;

  int cases = 0;
  int failures = 0;
  int ticks = 0;
  logic [3:0] reported;

  trim_sar sar (.clk, .en, .cmp, .trim, .cal, .eq, .ready);

  // comparator of the model, in microvolts
  always_comb begin
    level = trip;
    for (int b = 0; b < 5; b++)
      if (trim[b]) level += weight[b];
  end

  assign cmp = scramble ? noise[0] : level > 0;

  always @(negedge clk)
    if (scramble) noise <= {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};

  // clock and watchdog
  // The generator ticks on while the clock is stopped, so that the watchdog still counts.
  always begin
    #HALF_PERIOD;
    ticks++;
    if (ticks > CASE_TICKS)
      $fatal(1, "watchdog: case %0d ran over %0d half periods", cases, CASE_TICKS);
    if (clock_running) clk = !clk;
  end

  task automatic fail(string message);
    failures++;
    $display("failure: case %0d: %s", cases, message);
  endtask

  // a quarter period after the next rising edge
  task automatic sample;
    @(posedge clk);
    #QUARTER_PERIOD;
  endtask

  // {trim, cal, eq, ready} after that many edges
  function automatic logic [7:0] expected_outputs(int edges, logic [4:0] code);
    int searched;
    int position;
    logic [4:0] decided;
    searched = edges - SYNC_EDGES;
    if (searched <= 0)
      return {OFF_CODE, 3'b100};
    if (searched > SEARCH_EDGES)
      return {code, 2'b00, edges >= READY_EDGE};
    position = 4 - (searched - 1) / BIT_CYCLES;
    decided = code & (5'b11111 << (position + 1));
    return {decided | 5'b00001 << position, 1'b1, (searched - 1) % BIT_CYCLES == 0, 1'b0};
  endfunction

  // each output is reported once a phase
  task automatic compare(logic [7:0] expected, string where);
    if (trim !== expected[7:3] && !reported[3]) begin
      reported[3] = 1'b1;
      fail($sformatf("%s: trim %b, expected %b", where, trim, expected[7:3]));
    end
    if (cal !== expected[2] && !reported[2]) begin
      reported[2] = 1'b1;
      fail($sformatf("%s: cal %b, expected %b", where, cal, expected[2]));
    end
    if (eq !== expected[1] && !reported[1]) begin
      reported[1] = 1'b1;
      fail($sformatf("%s: eq %b, expected %b", where, eq, expected[1]));
    end
    if (ready !== expected[0] && !reported[0]) begin
      reported[0] = 1'b1;
      fail($sformatf("%s: ready %b, expected %b", where, ready, expected[0]));
    end
  endtask

  // en falls between edges, with the clock high or, when late, low
  task automatic reset(string phase, logic late);
    reported = '0;
    if (late) #HALF_PERIOD;
    en = 1'b0;
    #1;
    compare(expected_outputs(0, OFF_CODE), $sformatf("%s, as en falls", phase));
    for (int n = 1; n <= RESET_EDGES; n++) begin
      sample;
      compare(expected_outputs(0, OFF_CODE), $sformatf("%s, edge %0d with en low", phase, n));
    end
  endtask

  // the state must not move while the clock is stopped
  task automatic stop_clock(string phase, logic [4:0] code, int edges, logic low);
    string held_at;
    string where;
    held_at = "high";
    if (low) held_at = "low";
    where = $sformatf("%s, clock stopped %s after edge %0d", phase, held_at, edges);
    if (low) #HALF_PERIOD;
    clock_running = 1'b0;
    for (int n = 1; n <= STOP_CYCLES; n++) begin
      #(2 * HALF_PERIOD);
      compare(expected_outputs(edges, code), where);
    end
    clock_running = 1'b1;
  endtask

  // en rises a quarter period before a rising edge; a stop edge of 0 never stops the clock
  task automatic search(string phase, logic [4:0] code, int last_edge, int stop_edge, logic stop_low);
    reported = '0;
    #HALF_PERIOD;
    en = 1'b1;
    #1;
    compare(expected_outputs(0, code), $sformatf("%s, as en rises", phase));
    for (int n = 1; n <= last_edge; n++) begin
      sample;
      compare(expected_outputs(n, code), $sformatf("%s, edge %0d", phase, n));
      if (n == stop_edge) stop_clock(phase, code, n, stop_low);
    end
  endtask

  task automatic check_code(string phase, logic [4:0] code);
    if (trim !== code)
      fail($sformatf("%s: final code %b, expected %b", phase, trim, code));
  endtask

  // cmp toggles from the noise sequence while the code is held
  task automatic hold(logic [4:0] code);
    reported = '0;
    scramble = 1'b1;
    for (int n = 1; n <= HOLD_CYCLES; n++) begin
      sample;
      compare(expected_outputs(LAST_EDGE + n, code), $sformatf("hold, cycle %0d", n));
    end
    scramble = 1'b0;
  endtask

  // stop and drop points move over the search and the release from case to case
  task automatic run_case(logic [4:0] code);
    int stop_edge;
    int drop_edge;
    logic odd;
    stop_edge = 1 + (7 * cases) % (READY_EDGE - 1);
    drop_edge = cases % READY_EDGE;
    odd = cases % 2 == 1;
    ticks = 0;

    reset("reset", odd);
    search("search", code, LAST_EDGE, stop_edge, odd);
    check_code("search", code);
    hold(code);

    reset("reset after hold", !odd);
    search("search before en drops", code, drop_edge, 0, 1'b0);
    reset("en dropped", !odd);
    search("search after en dropped", code, LAST_EDGE, 0, 1'b0);
    check_code("search after en dropped", code);
  endtask

  initial begin
    string path;
    int file;
    int count;
    integer values [7];

    if (!$value$plusargs("cases=%s", path))
      $fatal(1, "no case file: give +cases=PATH");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);

    // Icarus returns 0 at the end of the file and Verilator -1, and Icarus reads x as a number.
    forever begin
      count = $fscanf(file, "%d %d %d %d %d %d %d",
                      values[0], values[1], values[2], values[3], values[4], values[5], values[6]);
      if (count <= 0 && $feof(file)) break;
      if (count != 7 || $isunknown({values[0], values[1], values[2], values[3], values[4], values[5], values[6]}))
        $fatal(1, "%s: case %0d is not seven integers", path, cases + 1);
      if (values[6] < 0 || values[6] > 31)
        $fatal(1, "%s: case %0d has no 5-bit code", path, cases + 1);
      cases++;
      trip = values[0];
      for (int b = 0; b < 5; b++)
        weight[b] = values[b + 1];
      run_case(values[6][4:0]);
    end
    $fclose(file);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
