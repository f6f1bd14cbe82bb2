// Host and row stimulus at 100 kS/s that records the routed logic's switching activity.
`timescale 1ns/1ps

module orcham_logic_activity_tb;
  localparam int SEARCH_TICKS  = 100;    // 10 us between searches
  localparam int REFRESH_TICKS = 1600;   // 160 us between refresh pulses
  localparam int WARMUP_TICKS  = 1600;
  localparam int RECORD_TICKS  = 16000;  // ten refresh intervals
  localparam int DISTANCE      = 7;
  localparam real HOST_DELAY   = 10.0;   // inputs change this long after the clock edge
  localparam real ROW_DELAY    = 10.0;   // sw4 rising to the row's latched decision

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0, refresh = 1'b0;
  logic        write_stored = 1'b0, write_distance = 1'b0;
  logic [15:0] stored_in = '0, live_in = '0;
  logic [3:0]  distance_in = '0;
  logic        match_in = 1'b0;
  logic        sw1, sw2, sw3, sw4, busy, done, match;
  logic [15:0] stored, live;
  logic [14:0] reference;

  logic [15:0] lfsr = 16'hace1;
  int          tick = 0;
  int          searches = 0, wrong = 0, unknown = 0;
  bit          recording = 1'b0;
  string       vcd_file;

  always #50 clk = ~clk;

  orcham_logic dut (.*);

  // ROW DECISION
  function automatic int ones(input logic [15:0] word);
    int count = 0;
    for (int i = 0; i < 16; i++)
      count += word[i];
    return count;
  endfunction

  function automatic int level(input logic [14:0] code);
    int count = 0;
    for (int i = 0; i < 15; i++)
      count += code[i];
    return count;
  endfunction

  always @(posedge sw4)
    match_in <= #(ROW_DELAY) (ones(stored ^ live) <= level(reference));

  // HOST
  always @(posedge clk) begin
    tick <= tick + 1;
    #(HOST_DELAY);
    rst_n          <= (tick >= 4);
    write_stored   <= (tick == 10);
    stored_in      <= (tick == 10) ? 16'h5a3c : 16'h0000;
    write_distance <= (tick == 12);
    distance_in    <= (tick == 12) ? 4'(DISTANCE) : 4'd0;
    refresh        <= (tick % REFRESH_TICKS == 50);
    start          <= (tick >= 100) && (tick % SEARCH_TICKS == 0);
    if ((tick >= 100) && (tick % SEARCH_TICKS == 0)) begin
      lfsr    <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      live_in <= lfsr;
    end
  end

  // CHECKS
  always @(posedge clk)
    if (recording) begin
      // Icarus 13 gets $isunknown of a concatenation wrong, so the XOR reduction stands in
      if ((^{sw1, sw2, sw3, sw4, busy, done, match, stored, live, reference}) === 1'bx)
        unknown++;
      if (done) begin
        searches++;
        if (match !== (ones(stored ^ live) <= DISTANCE))
          wrong++;
      end
    end

  // RECORD
  initial begin
    if (!$value$plusargs("vcd=%s", vcd_file))
      $fatal(1, "no +vcd=FILE given");
    repeat (WARMUP_TICKS) @(posedge clk);
    $dumpfile(vcd_file);
    $dumpvars(0, dut);
    recording = 1'b1;
    repeat (RECORD_TICKS) @(posedge clk);
    $display("searches = %0d", searches);
    $display("wrong_decisions = %0d", wrong);
    $display("unknown_ticks = %0d", unknown);
    if (searches != RECORD_TICKS / SEARCH_TICKS || wrong != 0 || unknown != 0)
      $fatal(1, "the routed logic did not run the searches as expected");
    $finish;
  end
endmodule
