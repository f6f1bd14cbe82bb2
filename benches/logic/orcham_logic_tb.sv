`timescale 1ns/1ps

module orcham_logic_tb;
  localparam time TICK           = 100ns;
  localparam time REFRESH_PERIOD = 150us;
  localparam real LEAKAGE        = 5e-12;   // A, the bound of the node_leakage row
  localparam int  SEED           = 20261221;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        host_refresh = 1'b0;
  logic        periodic_refresh = 1'b0;
  logic        write_stored = 1'b0;
  logic [15:0] stored_in = '0;
  logic        write_distance = 1'b0;
  logic [3:0]  distance_in = '0;
  logic [15:0] live_in = '0;
  wire         refresh = host_refresh | periodic_refresh;
  wire         sw1, sw2, sw3, sw4, busy, done, match;
  wire         row_match, row_match_b;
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
    .match_in       (row_match),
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

  orcham_model row (
    .sw1       (sw1),
    .sw2       (sw2),
    .sw3       (sw3),
    .sw4       (sw4),
    .stored    (stored),
    .live      (live),
    .reference (reference),
    .match     (row_match),
    .match_b   (row_match_b)
  );

  always #(TICK / 2) clk = ~clk;

  // RESULTS
  int failures = 0;
  int searches = 0;
  int seed = SEED;

  function automatic void check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL at %0t: %s", $time, what);
    end
  endfunction

  function automatic logic [14:0] thermometer(input logic [3:0] code);
    for (int i = 0; i < 15; i++) thermometer[i] = (i < code);
  endfunction

  function automatic int pick(input int low, input int high);
    return low + ($random(seed) & 32'h7fff_ffff) % (high - low + 1);
  endfunction

  function automatic logic [15:0] random_word();
    return 16'($random(seed));
  endfunction

  // a word at exactly the given Hamming distance from the one given
  function automatic logic [15:0] at_distance(input logic [15:0] word, input int count);
    logic [15:0] mask;
    if (count < 0 || count > 16) $fatal(1, "no word at distance %0d", count);
    mask = '0;
    while ($countones(mask) < count) mask[pick(0, 15)] = 1'b1;
    return word ^ mask;
  endfunction

  // D from R - 2 to R + 2, and 0 or 16 in one search of eight
  function automatic int near_distance(input int r);
    int choice, d;
    choice = pick(0, 7);
    if (choice == 0) return 0;
    if (choice == 1) return 16;
    d = r - 2 + pick(0, 4);
    return (d < 0) ? 0 : (d > 16) ? 16 : d;
  endfunction

  // EXPECTED REGISTERS
  // The host's view: a write lands at the end of its tick unless a search is
  // requested or under way (start or busy), in which case it lands at the end
  // of the first tick where neither is high. A search uses what had landed
  // before its start tick, and the live word of that tick.
  typedef struct packed {
    logic [15:0] stored;
    logic [3:0]  distance;
    logic [15:0] live;
    logic        stale;     // requested after a pause with no refresh
  } search_t;

  logic [36:0] requested[$];   // search_t values, waiting for sw3
  logic [36:0] running[$];     // search_t values, waiting for done
  search_t     current;
  logic [15:0] expect_stored = '0, held_stored;
  logic [3:0]  expect_distance = '0, held_distance;
  bit          stored_waiting = 1'b0, distance_waiting = 1'b0;
  bit          stale_request = 1'b0;
  bit          window;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      check(requested.size() == 0 && running.size() == 0, "reset with a search outstanding");
      expect_stored    = '0;
      expect_distance  = '0;
      stored_waiting   = 1'b0;
      distance_waiting = 1'b0;
    end else begin
      window = start || busy;
      if (start) requested.push_back({expect_stored, expect_distance, live_in, stale_request});

      if (write_stored && window) begin
        held_stored    = stored_in;
        stored_waiting = 1'b1;
      end else if (write_stored) begin
        expect_stored  = stored_in;
        stored_waiting = 1'b0;
      end else if (stored_waiting && !window) begin
        expect_stored  = held_stored;
        stored_waiting = 1'b0;
      end

      if (write_distance && window) begin
        held_distance    = distance_in;
        distance_waiting = 1'b1;
      end else if (write_distance) begin
        expect_distance  = distance_in;
        distance_waiting = 1'b0;
      end else if (distance_waiting && !window) begin
        expect_distance  = held_distance;
        distance_waiting = 1'b0;
      end
    end

  // REGISTER CHECKS
  // Checked in the tick after any change of the row's words or of the
  // expected ones, which costs far less than a check every tick.
  logic [14:0] expect_reference = '0;

  always @(expect_distance) expect_reference = thermometer(expect_distance);

  always @(stored or reference or expect_stored or expect_reference) begin
    @(negedge clk);
    if (rst_n) begin
      check(stored === expect_stored, $sformatf("stored %h, expected %h", stored, expect_stored));
      check(reference === expect_reference,
            $sformatf("reference %b, expected distance %0d", reference, expect_distance));
    end
  end

  // SEARCH CHECKS
  // The row's words are compared when sw3 has settled high, and the decision
  // in the tick where done is high.
  search_t     used;
  int          plates;
  time         sw3_fell_at = 0;
  time         stored_moved_at = 0, reference_moved_at = 0;
  int          autozeros = 0;
  int          gated_edges = 0;

  always @(posedge sw3) begin
    @(negedge clk);
    if (requested.size() == 0) begin
      check(1'b0, "search with no request");
    end else begin
      current = search_t'(requested.pop_front());
      plates  = $countones(reference);
      used    = '{stored, 4'(plates), live, current.stale};
      check(stored === current.stored && reference === thermometer(current.distance) && live === current.live,
            $sformatf("search used %h %h R = %0d, expected %h %h R = %0d", stored, live, used.distance,
             current.stored, current.live, current.distance));
      running.push_back(current);
    end
  end

  always @(negedge sw3) sw3_fell_at = $time;
  always @(stored) stored_moved_at = $time;
  always @(reference) reference_moved_at = $time;
  always @(negedge sw2) if (rst_n) autozeros++;
  always @(posedge dut.gated_clk) if (rst_n) gated_edges++;

  always @(posedge clk)
    if (rst_n && done) begin
      search_t     finished;
      logic [15:0] difference;
      int          d;
      bit          expected;
      if (running.size() == 0) begin
        check(1'b0, "done with no search");
      end else begin
        finished   = search_t'(running.pop_front());
        difference = finished.stored ^ finished.live;
        d          = $countones(difference);
        expected = (d <= finished.distance) ^ finished.stale;
        check(match === expected || finished.stale,
              $sformatf("D = %0d, R = %0d gave match %b", d, finished.distance, match));
        check(match === expected || !finished.stale,
              $sformatf("D = %0d, R = %0d after a pause gave match %b", d, finished.distance, match));
        searches++;
      end
    end

  // REFRESH
  bit refresh_on = 1'b0;
  int refresh_pulses = 0;

  initial forever begin
    wait (refresh_on);
    #(REFRESH_PERIOD);
    if (refresh_on) begin
      periodic_refresh = 1'b1;
      refresh_pulses++;
      #(TICK) periodic_refresh = 1'b0;
    end
  end

  // HOST
  // Host lines move on the falling clock edge, half a tick before they are sampled.
  task automatic wait_ticks(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic wait_idle();
    while (requested.size() != 0 || running.size() != 0 || busy || done || stored_waiting
           || distance_waiting || dut.phases.phase != 0)
      @(negedge clk);
  endtask

  task automatic write_both(input logic [15:0] word, input logic [3:0] code);
    write_stored   = 1'b1;
    stored_in      = word;
    write_distance = 1'b1;
    distance_in    = code;
    @(negedge clk);
    write_stored   = 1'b0;
    write_distance = 1'b0;
    stored_in      = random_word();
    distance_in    = 4'(pick(0, 15));
  endtask

  // live_in carries a stray word outside the start tick
  task automatic request(input logic [15:0] word);
    start   = 1'b1;
    live_in = word;
    @(negedge clk);
    start   = 1'b0;
    live_in = random_word();
  endtask

  task automatic search(input logic [15:0] word, input int r, input int d);
    write_both(word, 4'(r));
    request(at_distance(word, d));
    wait_idle();
  endtask

  // Each search after the first is requested in the fire tick of the one
  // before it, or in its done tick. Writes made meanwhile wait for the end.
  task automatic burst(input int count, input bit in_fire_tick);
    int r;
    r = pick(0, 15);
    write_both(random_word(), 4'(r));
    request(at_distance(expect_stored, near_distance(r)));
    for (int i = 1; i < count; i++) begin
      while (!(in_fire_tick ? sw4 : done)) begin
        if (pick(0, 29) == 0) begin
          write_stored = 1'b1;
          stored_in    = random_word();
        end
        if (pick(0, 29) == 0) begin
          write_distance = 1'b1;
          distance_in    = 4'(pick(0, 15));
        end
        @(negedge clk);
        write_stored   = 1'b0;
        write_distance = 1'b0;
      end
      request(at_distance(expect_stored, near_distance(r)));
    end
    wait_idle();
  endtask

  // WRITES DURING A SEARCH
  // The old words give D = R and the written ones a miss, so the decision
  // shows which were used. what is 0 for stored, 1 for the distance and 2
  // for both. A refresh in the start tick puts an auto-zero before the search.
  task automatic write_during_search(input bit with_autozero, input int offset, input int what);
    logic [15:0] old_stored, new_stored, word;
    int          r;
    time         write_end;

    r          = pick(1, 14);
    old_stored = random_word();
    word       = at_distance(old_stored, r);
    new_stored = at_distance(word, r + 1);
    write_both(old_stored, 4'(r));
    wait_ticks(3);

    for (int t = -2; t <= 16; t++) begin
      if (t == 0) begin
        start        = 1'b1;
        live_in      = word;
        host_refresh = with_autozero;
      end
      if (t == offset) begin
        write_stored   = (what != 1);
        stored_in      = new_stored;
        write_distance = (what != 0);
        distance_in    = 4'(r - 1);
        write_end      = $time + TICK / 2;
      end
      @(negedge clk);
      start          = 1'b0;
      host_refresh   = 1'b0;
      write_stored   = 1'b0;
      write_distance = 1'b0;
      live_in        = random_word();
    end
    wait_idle();

    // a write in or after the start tick must leave the search its old words,
    // and land at the end of the tick after sw3 falls or of its own tick, whichever is later
    if (offset < 0) begin
      check(used.stored == ((what != 1) ? new_stored : old_stored) && used.distance == ((what != 0) ? r - 1 : r),
            $sformatf("write %0d ticks before start was not used", -offset));
    end else begin
      check(used.stored == old_stored && used.distance == r,
            $sformatf("write %0d ticks after start reached the search in flight", offset));
      if (what != 1)
        check(stored_moved_at == ((write_end > sw3_fell_at + TICK) ? write_end : sw3_fell_at + TICK),
              $sformatf("stored written %0d ticks after start landed at %0t, sw3 fell at %0t", offset,
               stored_moved_at, sw3_fell_at));
      if (what != 0)
        check(reference_moved_at == ((write_end > sw3_fell_at + TICK) ? write_end : sw3_fell_at + TICK),
              $sformatf("distance written %0d ticks after start landed at %0t, sw3 fell at %0t", offset,
               reference_moved_at, sw3_fell_at));
    end
  endtask

  // WATCHDOG
  initial begin
    #400ms;
    $display("logic bench timed out, %0d searches", searches);
    $fatal(1, "logic bench did not finish");
  end

  // SCENARIOS
  int  autozeros_before, edges_before, pulses_before, searches_before;
  int  r;

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Reset and first auto-zero
    row.set_leakage(-LEAKAGE);
    wait_ticks(3);
    rst_n = 1'b1;
    refresh_on = 1'b1;
    wait_ticks(30);

    // Every distance from 0 to 15 against D near it and at both ends
    for (int r = 0; r < 16; r++)
      for (int d = -3; d <= 3; d++)
        search(random_word(), r, (d == -3) ? 0 : (d == 3) ? 16 : (r + d < 0 || r + d > 16) ? r : r + d);

    // Random isolated searches
    for (int i = 0; i < 500; i++) begin
      r = pick(0, 15);
      search(random_word(), r, near_distance(r));
      wait_ticks(pick(0, 60));
    end

    // Back-to-back bursts
    row.set_leakage(LEAKAGE);
    for (int b = 0; b < 12; b++) begin
      burst(pick(20, 40), b % 2 == 0);
      wait_ticks(pick(10, 300));
    end

    // Writes at every tick of a plain search and of one after an auto-zero
    row.set_leakage(-LEAKAGE);
    refresh_on = 1'b0;
    host_refresh = 1'b1;
    @(negedge clk);
    host_refresh = 1'b0;
    wait_idle();
    for (int offset = -2; offset <= 15; offset++)
      for (int what = 0; what < 3; what++)
        for (int kind = 0; kind < 2; kind++)
          if (kind == 1 || offset <= 8)
            write_during_search(kind == 1, offset, what);
    refresh_on = 1'b1;

    // Long gaps with refresh running
    for (int g = 0; g < 3; g++) begin
      row.set_leakage((g % 2 == 0) ? LEAKAGE : -LEAKAGE);
      #((30 + 30 * g) * 1ms);
      @(negedge clk);
      for (int i = 0; i < 8; i++) begin
        r = pick(0, 15);
        search(random_word(), r, r + i % 2);
      end
    end

    // Refresh and no search for 10 ms
    wait_idle();
    autozeros_before = autozeros;
    edges_before     = gated_edges;
    pulses_before    = refresh_pulses;
    searches_before  = searches;
    #10ms;
    @(negedge clk);
    wait_idle();
    check(autozeros - autozeros_before == refresh_pulses - pulses_before,
          $sformatf("%0d auto-zeros for %0d refresh pulses", autozeros - autozeros_before, refresh_pulses - pulses_before));
    check(gated_edges - edges_before == 7 * (refresh_pulses - pulses_before),
          $sformatf("%0d gated edges in 10 ms of refresh", gated_edges - edges_before));
    check(searches == searches_before, "search without a request");
    for (int i = 0; i < 4; i++) begin
      r = pick(0, 15);
      search(random_word(), r, r + i % 2);
    end

    // Pause with no refresh. The search asked for without a reset must decide
    // wrong, or the leakage is too small to show a missed refresh.
    row.set_leakage(LEAKAGE);
    host_refresh = 1'b1;
    @(negedge clk);
    host_refresh = 1'b0;
    refresh_on   = 1'b0;
    wait_idle();
    #5ms;
    @(negedge clk);
    r = pick(0, 14);
    stale_request = 1'b1;
    search(random_word(), r, r + 1);
    stale_request = 1'b0;

    // Reset, then searches again
    rst_n = 1'b0;
    wait_ticks(2);
    rst_n = 1'b1;
    refresh_on = 1'b1;
    for (int i = 0; i < 20; i++) begin
      r = pick(0, 15);
      search(random_word(), r, r + i % 2);
    end

    wait_idle();
    check(requested.size() == 0 && running.size() == 0, "searches left unanswered");
    failures += row.plate_moves + row.unknown_plates;
    $display("logic bench finished");
    $display("searches = %0d", searches);
    $display("plate_moves = %0d", row.plate_moves);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
