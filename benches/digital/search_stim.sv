`timescale 1ns/1ps

// The d_cosim output vector follows the port order below, each port most
// significant bit first:
//   [0] sw1, [1] sw2, [2] sw3, [3] sw4,
//   [4:19] stored[15:0], [20:35] live[15:0], [36:50] reference[14:0]
// reference is the row's ref[14:0], renamed because ref is a keyword. The
// Icarus shim carries at most 32 bits a port, so the vector stays split.
module search_stim #(
  parameter bit FAR = 1'b0
) (
  output logic        sw1,
  output logic        sw2,
  output logic        sw3,
  output logic        sw4,
  output logic [15:0] stored,
  output logic [15:0] live,
  output logic [14:0] reference
);
  localparam time TICK          = 100ns;
  localparam time FIRST_START   = 5us;
  localparam time SEARCH_PERIOD = 10us;   // 100 kS/s
  localparam time REFRESH       = 160us;
  localparam int  SEARCHES      = FAR ? 34 : 32;
  localparam logic [15:0] SIGNATURE = 16'hB4E1;

  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic refresh = 1'b0;
  logic busy, done;

  orcham_seq sequencer (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (start),
    .refresh (refresh),
    .sw1     (sw1),
    .sw2     (sw2),
    .sw3     (sw3),
    .sw4     (sw4),
    .busy    (busy),
    .done    (done)
  );

  always #(TICK / 2) clk = ~clk;

  // PATTERN
  // Search k: R = k / 2 and D = R + k mod 2, so even k match and odd k miss.
  // With FAR, even k match at D = R and each odd k misses far above R, the pair
  // k / 2 giving D = 2 to 16 at R = 0 and then D = 15 and 16 at R = 7.
  function automatic logic [15:0] rotate_left(input logic [15:0] value, input int shift);
    return (value << shift) | (value >> (16 - shift));
  endfunction

  function automatic void load_pattern(input int k);
    int distance, reference_distance, pair;
    logic [15:0] mask;
    pair = k / 2;
    if (!FAR) begin
      reference_distance = pair;
      distance           = reference_distance + k % 2;
    end else if (pair < 15) begin
      reference_distance = 0;
      distance           = (k % 2) ? pair + 2 : 0;
    end else begin
      reference_distance = 7;
      distance           = (k % 2) ? pair : 7;
    end
    mask               = (distance >= 16) ? 16'hFFFF : 16'((32'd1 << distance) - 1);
    stored    = SIGNATURE;
    live      = SIGNATURE ^ rotate_left(mask, (3 * k) % 16);
    reference = 15'((32'd1 << reference_distance) - 1);
  endfunction

  // HOST
  // Host lines move on the falling clock edge, half a tick before they are sampled.
  initial begin
    load_pattern(0);
    rst_n = 1'b0;
    #(2 * TICK) rst_n = 1'b1;
  end

  initial begin
    #(FIRST_START);
    for (int k = 0; k < SEARCHES; k++) begin
      start = 1'b1;
      #(TICK) start = 1'b0;
      #(SEARCH_PERIOD - TICK);
    end
  end

  initial
    forever begin
      #(REFRESH - TICK);
      refresh = 1'b1;
      #(TICK) refresh = 1'b0;
    end

  // Plates may change only while sw3 is low, so the next pattern is loaded
  // half a tick after each fire.
  int searches_done = 0;
  always @(posedge sw4) begin
    searches_done++;
    @(negedge sw3);
    #(TICK / 2) load_pattern(searches_done % SEARCHES);
  end
endmodule
