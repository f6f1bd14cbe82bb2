`timescale 1ns/1ps

module orcham_seq_tb;
  localparam time TICK           = 100ns;
  localparam int  REFRESH_TICKS  = 1600;   // 160 us refresh interval
  localparam int  HOLD           = 4;
  localparam int  HOLD_FIRST     = 16;
  localparam int  AZ_TICKS       = HOLD + 2;
  localparam int  GATED_PER_AZ   = AZ_TICKS + 1;   // gated edges of an auto-zero started from idle
  localparam time AGE_LIMIT      = REFRESH_TICKS * TICK + AZ_TICKS * TICK;

  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic periodic_refresh = 1'b0;
  logic host_refresh = 1'b0;
  wire  refresh = periodic_refresh | host_refresh;
  wire  sw1, sw2, sw3, sw4, busy, done;

  orcham_seq dut (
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

  // RESULTS
  int passed = 0;
  int failed = 0;

  function automatic void check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 30) $display("FAIL at %0t: %s", $time, what);
    end
  endfunction

  // REFERENCE MODEL
  // The model plans whole phases as queues of ticks, independently of the
  // state machine in the design, and the wires are compared every tick.
  typedef struct packed {
    bit sw1, sw2, sw3, sw4;
    bit autozero, search, fire;
  } step_t;

  localparam step_t IDLE_STEP = 7'b0100_000;

  logic [6:0] plan[$];   // queued step_t values
  step_t step_now;
  bit    model_first, model_refresh, model_held, expect_busy, expect_done;
  int    model_searches;

  function automatic step_t make_step(input bit s1, s2, s3, s4, autozero, search, fire);
    return {s1, s2, s3, s4, autozero, search, fire};
  endfunction

  function automatic void plan_autozero(input int hold);
    plan.push_back(make_step(1, 1, 0, 0, 1, 0, 0));
    repeat (hold) plan.push_back(make_step(1, 0, 0, 0, 1, 0, 0));
    plan.push_back(make_step(1, 1, 0, 0, 1, 0, 0));
    plan.push_back(IDLE_STEP);
  endfunction

  function automatic void plan_search();
    plan.push_back(make_step(1, 1, 1, 0, 0, 1, 0));   // equalize
    plan.push_back(make_step(0, 1, 1, 0, 0, 1, 0));   // amplify
    plan.push_back(make_step(0, 1, 1, 0, 0, 1, 0));
    plan.push_back(make_step(0, 1, 1, 1, 0, 1, 1));   // fire
    plan.push_back(IDLE_STEP);
  endfunction

  function automatic void model_reset();
    plan.delete();
    step_now       = IDLE_STEP;
    model_first    = 1'b1;
    model_refresh  = 1'b0;
    model_held     = 1'b0;
    model_searches = 0;
    expect_busy    = 1'b0;
    expect_done    = 1'b0;
  endfunction

  function automatic void model_tick(input bit request, input bit pulse);
    bit taken;
    taken = 1'b0;
    if (request && model_held)
      $fatal(1, "testbench broke the host rule: second start while one is held");
    expect_done = step_now.fire;
    if (step_now.fire) model_searches++;

    if (plan.size() == 0) begin
      if (model_first || model_refresh || pulse) begin
        plan_autozero(model_first ? HOLD_FIRST : HOLD);
        model_first    = 1'b0;
        model_refresh  = 1'b0;
        model_searches = 0;
      end else if (model_held || request) begin
        if (model_searches >= 16) begin
          plan_autozero(HOLD);
          model_searches = 0;
        end else begin
          plan_search();
          if (model_held) model_held = 1'b0;
          else taken = 1'b1;
        end
      end
    end

    if (request && !taken) model_held = 1'b1;
    step_now = (plan.size() != 0) ? plan.pop_front() : IDLE_STEP;
    // a pulse seen while the next tick is an auto-zero tick is served by it
    if (pulse && !step_now.autozero) model_refresh = 1'b1;
    expect_busy = model_held || step_now.search;
  endfunction

  initial model_reset();

  always @(posedge clk or negedge rst_n)
    if (!rst_n) model_reset();
    else model_tick(start, refresh);

  // TICK COMPARISON
  bit reset_seen = 1'b0;
  always @(negedge rst_n) reset_seen = 1'b1;

  always @(negedge clk)
    if (reset_seen) begin
      check((^{sw1, sw2, sw3, sw4, busy, done}) !== 1'bx, "output unknown");
      check({sw1, sw2, sw3, sw4} == {step_now.sw1, step_now.sw2, step_now.sw3, step_now.sw4},
            $sformatf("phase wires %b%b%b%b, table %b%b%b%b", sw1, sw2, sw3, sw4,
                      step_now.sw1, step_now.sw2, step_now.sw3, step_now.sw4));
      check(busy == expect_busy, $sformatf("busy %b, expected %b", busy, expect_busy));
      check(done == expect_done, $sformatf("done %b, expected %b", done, expect_done));
    end

  // Any X or Z between ticks fails as well. The reduction stands in for
  // $isunknown, which Icarus evaluates wrongly inside a function argument.
  always @(sw1 or sw2 or sw3 or sw4 or busy or done)
    if (reset_seen && (^{sw1, sw2, sw3, sw4, busy, done}) === 1'bx)
      check(1'b0, "output unknown between ticks");

  // PHASE MONITOR
  // Shape, spacing and age rules, checked from the wires alone.
  int  az_count = 0;
  int  az_ticks = 0;
  int  hold_ticks = 0;
  int  searches_since_az = 0;
  int  max_searches_between = 0;
  int  search_count = 0;
  int  done_count = 0;
  bit  in_az = 1'b0;
  bit  az_valid = 1'b0;
  bit  first_after_reset = 1'b1;
  bit  sw1_before = 1'b0;
  time release_time = 0;
  time max_age = 0;
  time last_equalize = 0;

  int aborted = 0;   // searches cut short by a reset

  always @(negedge rst_n) begin
    if (sw3 === 1'b1) aborted++;
    first_after_reset = 1'b1;
    az_valid          = 1'b0;
    in_az             = 1'b0;
    searches_since_az = 0;
  end

  always @(negedge clk)
    if (rst_n && reset_seen) begin
      if (sw1 && !sw3) begin
        if (!in_az) begin
          in_az      = 1'b1;
          az_ticks   = 0;
          hold_ticks = 0;
        end
        az_ticks++;
        if (!sw2) hold_ticks++;
        else if (hold_ticks != 0) release_time = $time;
      end else if (in_az) begin
        in_az = 1'b0;
        check(hold_ticks == (first_after_reset ? HOLD_FIRST : HOLD),
              $sformatf("auto-zero held sw2 low for %0d ticks", hold_ticks));
        check(az_ticks == hold_ticks + 2, $sformatf("auto-zero lasted %0d ticks", az_ticks));
        check(!sw1, "sw1 still high after an auto-zero");
        first_after_reset = 1'b0;
        az_valid          = 1'b1;
        az_count++;
        searches_since_az = 0;
      end

      if (sw1 && sw3) begin
        check(!sw1_before, "equalize tick without a low sw1 tick before it");
        check(az_valid, "search before the first auto-zero after reset");
        check($time - release_time <= AGE_LIMIT,
              $sformatf("search %0t after the last release", $time - release_time));
        if ($time - release_time > max_age) max_age = $time - release_time;
        searches_since_az++;
        search_count++;
        last_equalize = $time;
        if (searches_since_az > max_searches_between) max_searches_between = searches_since_az;
        check(searches_since_az <= 16, "more than 16 searches since the last auto-zero");
      end

      if (done) done_count++;
      sw1_before = sw1;
    end

  int gated_edges = 0;
  always @(posedge dut.gated_clk) if (rst_n) gated_edges++;

  // HOST
  int  outstanding = 0;
  int  refresh_count = 0;
  bit  refresh_on = 1'b0;
  int  refresh_phase = 0;

  always @(negedge rst_n) outstanding = 0;
  always @(posedge clk) if (rst_n && done) outstanding--;

  task automatic wait_ticks(input int n);
    repeat (n) @(negedge clk);
  endtask

  // Raise start for one tick from the next falling clock edge
  task automatic pulse_start();
    @(negedge clk);
    start = 1'b1;
    outstanding++;
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic pulse_refresh();
    @(negedge clk);
    host_refresh = 1'b1;
    refresh_count++;
    @(negedge clk);
    host_refresh = 1'b0;
  endtask

  task automatic wait_idle();
    while (outstanding != 0 || busy || done || dut.phases.phase != 0) @(negedge clk);
  endtask

  task automatic search_and_wait();
    pulse_start();
    while (outstanding != 0) @(negedge clk);
  endtask

  // Back to back: the next start is raised in the done tick of the search before it
  task automatic burst(input int n);
    @(negedge clk);
    start = 1'b1;
    outstanding++;
    for (int i = 1; i < n; i++) begin
      @(negedge clk);
      start = 1'b0;
      while (!done) @(negedge clk);
      start = 1'b1;
      outstanding++;
    end
    @(negedge clk);
    start = 1'b0;
    while (outstanding != 0) @(negedge clk);
  endtask

  always @(negedge clk)
    if (refresh_on) begin
      refresh_phase++;
      if (refresh_phase >= REFRESH_TICKS) begin
        refresh_phase = 0;
        periodic_refresh = 1'b1;
        refresh_count++;
      end else begin
        periodic_refresh = 1'b0;
      end
    end else begin
      periodic_refresh = 1'b0;
    end

  // WATCHDOG
  // A sequencer that loses a request leaves the host waiting for ever.
  initial begin
    #40ms;
    check(1'b0, "scenarios did not finish");
    $display("%0d passed, %0d failed", passed, failed);
    $fatal(1, "sequencer test timed out");
  end

  // SCENARIOS
  int  az_before, edges_before, refresh_before, searches_before;
  time burst_begin;
  int  seed = 20261220;

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Reset and first auto-zero
    rst_n = 1'b0;
    wait_ticks(3);
    rst_n = 1'b1;
    wait_ticks(HOLD_FIRST + 10);
    check(az_count == 1, "no auto-zero after reset");
    check(gated_edges == HOLD_FIRST + 3, $sformatf("%0d gated edges for the first auto-zero", gated_edges));

    // Auto-zero every 16 searches
    az_before = az_count;
    for (int i = 0; i < 48; i++) begin
      search_and_wait();
      wait_ticks(7);
    end
    check(az_count - az_before == 2, $sformatf("%0d auto-zeros in 48 searches", az_count - az_before));
    check(max_searches_between == 16, $sformatf("%0d searches between auto-zeros", max_searches_between));

    // Back-to-back bursts
    for (int b = 0; b < 3; b++) begin
      az_before       = az_count;
      searches_before = search_count;
      burst_begin     = $time;
      burst(21 + 5 * b);
      check(search_count - searches_before == 21 + 5 * b, "burst lost a search");
      check($time - burst_begin <= ((21 + 5 * b) * 5 + (az_count - az_before) * (AZ_TICKS + 1) + 3) * TICK,
            $sformatf("burst of %0d took %0t", 21 + 5 * b, $time - burst_begin));
      wait_ticks(40 + 13 * b);
    end

    // Start during an auto-zero, at every tick of it
    for (int offset = 0; offset < AZ_TICKS + 3; offset++) begin
      fork
        pulse_refresh();
        begin
          wait_ticks(offset);
          pulse_start();
        end
      join
      while (outstanding != 0) @(negedge clk);
      wait_ticks(20);
    end

    // Refresh pulse while an auto-zero is under way
    for (int offset = 1; offset < AZ_TICKS + 2; offset++) begin
      az_before = az_count;
      pulse_refresh();
      wait_ticks(offset - 1);
      pulse_refresh();
      wait_ticks(30);
      check(az_count - az_before == ((offset <= HOLD) ? 1 : 2),
            $sformatf("refresh %0d ticks into an auto-zero gave %0d auto-zeros", offset, az_count - az_before));
    end

    // 10 ms with refresh and no search
    wait_idle();
    az_before      = az_count;
    edges_before   = gated_edges;
    refresh_before = refresh_count;
    refresh_phase  = 0;
    refresh_on     = 1'b1;
    wait_ticks(100_000);
    check(az_count - az_before == refresh_count - refresh_before,
          $sformatf("%0d auto-zeros for %0d refresh pulses", az_count - az_before, refresh_count - refresh_before));
    check(gated_edges - edges_before == GATED_PER_AZ * (refresh_count - refresh_before),
          $sformatf("%0d gated edges in 10 ms of idle", gated_edges - edges_before));

    // Rare searches with refresh still running
    for (int i = 0; i < 12; i++) begin
      wait_ticks(1000 + 137 * i);
      search_and_wait();
    end

    // Pause, then reset
    refresh_on = 1'b0;
    wait_idle();
    wait_ticks(5000);
    rst_n = 1'b0;
    wait_ticks(2);
    rst_n = 1'b1;
    search_and_wait();
    check(last_equalize - release_time < 3 * TICK, "first search after reset did not follow the long auto-zero");

    // Reset in the middle of a search
    wait_ticks(30);
    pulse_start();
    wait_ticks(1);
    #(TICK / 4) rst_n = 1'b0;
    #1 check({sw1, sw2, sw3, sw4, busy, done} == 6'b010000, "reset did not park the wires at once");
    wait_ticks(2);
    rst_n = 1'b1;
    wait_ticks(HOLD_FIRST + 4);
    search_and_wait();

    // Random traffic
    refresh_on = 1'b1;
    for (int i = 0; i < 40_000; i++) begin
      @(negedge clk);
      start        = 1'b0;
      host_refresh = 1'b0;
      if (outstanding == 0 || (outstanding == 1 && sw4)) begin
        if (($random(seed) & 32'h7fff_ffff) % 23 == 0) begin
          start = 1'b1;
          outstanding++;
        end
      end
      if (($random(seed) & 32'h7fff_ffff) % 997 == 0) begin
        host_refresh = 1'b1;
        refresh_count++;
      end
    end
    @(negedge clk);
    start        = 1'b0;
    host_refresh = 1'b0;
    refresh_on   = 1'b0;
    wait_idle();
    check(aborted == 1, $sformatf("%0d searches cut by reset", aborted));
    check(done_count + aborted == search_count,
          $sformatf("%0d done pulses for %0d searches", done_count, search_count));

    $display("searches %0d, auto-zeros %0d, gated edges %0d, oldest search %0t after release",
             search_count, az_count, gated_edges, max_age);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "sequencer test failed");
    $finish;
  end
endmodule
