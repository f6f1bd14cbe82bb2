`timescale 1ns/1ps

module orcham_reset_tb;
  localparam time TICK = 100ns;

  // every input starts unknown
  logic        clk;
  logic        rst_n;
  logic        start;
  logic        refresh;
  logic        write_stored;
  logic [15:0] stored_in;
  logic        write_distance;
  logic [3:0]  distance_in;
  logic [15:0] live_in;
  logic        match_in;
  wire         sw1, sw2, sw3, sw4, busy, done, match;
  wire  [15:0] stored, live;
  wire  [14:0] reference;

  orcham_logic dut (
    .clk            (clk),
    .rst_n          (rst_n),
    .start          (start),
    .refresh        (refresh),
    .write_stored   (write_stored),
    .stored_in      (stored_in),
    .write_distance (write_distance),
    .distance_in    (distance_in),
    .live_in        (live_in),
    .match_in       (match_in),
    .sw1            (sw1),
    .sw2            (sw2),
    .sw3            (sw3),
    .sw4            (sw4),
    .stored         (stored),
    .live           (live),
    .reference      (reference),
    .busy           (busy),
    .done           (done),
    .match          (match)
  );

  // OUTPUT WATCH
  // A bit counts once if it is X or Z at any sample from reset onwards.
  localparam int WIDTH = 54;
  localparam int PORTS = 10;

  string port_names[PORTS]  = '{"sw1", "sw2", "sw3", "sw4", "stored", "live", "reference", "busy", "done", "match"};
  int    port_widths[PORTS] = '{1, 1, 1, 1, 16, 16, 15, 1, 1, 1};

  wire [WIDTH-1:0] outputs = {sw1, sw2, sw3, sw4, stored, live, reference, busy, done, match};
  logic [WIDTH-1:0] unknown = '0;
  bit watching = 1'b0;
  int samples = 0;

  function automatic string bit_name(input int index);
    int low;
    low = WIDTH;
    for (int p = 0; p < PORTS; p++) begin
      low -= port_widths[p];
      if (index >= low && port_widths[p] == 1)
        return port_names[p];
      if (index >= low)
        return $sformatf("%s[%0d]", port_names[p], index - low);
    end
    return "?";
  endfunction

  task automatic sample();
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    samples++;
  endtask

  always @(negedge clk) if (watching) sample();

  task automatic wait_ticks(input int count);
    repeat (count) @(negedge clk);
  endtask

  initial begin
    #(2 * TICK);

    // Known levels, then reset
    clk            = 1'b0;
    rst_n          = 1'b1;
    start          = 1'b0;
    refresh        = 1'b0;
    write_stored   = 1'b0;
    stored_in      = 16'h0000;
    write_distance = 1'b0;
    distance_in    = 4'h0;
    live_in        = 16'h0000;
    match_in       = 1'b0;
    #(TICK);
    rst_n = 1'b0;
    #1;
    watching = 1'b1;
    sample();
  end

  initial begin
    wait (clk === 1'b0);
    #(TICK);
    forever #(TICK / 2) clk = ~clk;
  end

  initial begin
    wait (watching);

    // Clock running in reset, then the first auto-zero
    wait_ticks(5);
    rst_n = 1'b1;
    wait_ticks(30);

    // One search with known words
    write_stored   = 1'b1;
    stored_in      = 16'hB4E1;
    write_distance = 1'b1;
    distance_in    = 4'd3;
    @(negedge clk);
    write_stored   = 1'b0;
    write_distance = 1'b0;
    start          = 1'b1;
    live_in        = 16'hB4E0;
    @(negedge clk);
    start = 1'b0;
    wait_ticks(2);
    match_in = 1'b1;
    wait_ticks(10);

    for (int i = 0; i < WIDTH; i++)
      if (unknown[i]) $display("unknown output %s", bit_name(i));
    $display("reset test finished after %0d samples", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "reset test did not finish");
  end
endmodule
