// Host registers of an Orcham match row: stored signature, live word, distance code and decision, each group behind its own clock gate.
`timescale 1ns/1ps

module orcham_ctrl (
  input  logic        gated_clk,
  input  logic        rst_n,
  input  logic        start,            // search request, also samples live_in
  input  logic        write_stored,
  input  logic [15:0] stored_in,
  input  logic        write_distance,
  input  logic [3:0]  distance_in,
  input  logic [15:0] live_in,
  input  logic        match_in,         // the row's SR latch output
  input  logic        busy,             // from the sequencer
  input  logic        sw3,
  input  logic        search_done,      // from the sequencer, the tick after fire
  output logic [15:0] stored,
  output logic [15:0] live,
  output logic [14:0] reference,        // the row's ref[14:0]
  output logic        match,
  output logic        done,             // match holds the new decision
  output logic        clock_enable      // ticks that this block needs
);
  logic [15:0] stored_held, live_held;
  logic [3:0]  distance, distance_held;
  logic        stored_waiting, distance_waiting, live_waiting;
  logic        window;
  logic        stored_enable, distance_enable, live_enable, live_held_enable, match_enable;
  logic        stored_clk, distance_clk, live_clk, live_held_clk, match_clk;

  // SEARCH WINDOW
  // stored and ref stay put from the start tick until sw3 falls. busy covers the
  // ticks from the one after start to the fire tick, and stays high through a
  // back-to-back burst, so a write made during a burst lands after its last search.
  // A write in the same tick as start is held as well.
  assign window = start | busy;

  assign clock_enable = start | write_stored | write_distance | stored_waiting
                      | distance_waiting | live_waiting | search_done | done;

  // GROUP CLOCK GATES
  // Each gate sits behind the block's gated clock and passes only the edges at
  // which its group can change, so the enables below must cover every load.
  assign stored_enable    = write_stored | stored_waiting;
  assign distance_enable  = write_distance | distance_waiting;
  assign live_enable      = (start | live_waiting) & !sw3;
  assign live_held_enable = start & sw3;
  assign match_enable     = search_done | done;

  orcham_clock_gate stored_gate (
    .clk       (gated_clk),
    .enable    (stored_enable),
    .gated_clk (stored_clk)
  );

  orcham_clock_gate distance_gate (
    .clk       (gated_clk),
    .enable    (distance_enable),
    .gated_clk (distance_clk)
  );

  orcham_clock_gate live_gate (
    .clk       (gated_clk),
    .enable    (live_enable),
    .gated_clk (live_clk)
  );

  orcham_clock_gate live_held_gate (
    .clk       (gated_clk),
    .enable    (live_held_enable),
    .gated_clk (live_held_clk)
  );

  orcham_clock_gate match_gate (
    .clk       (gated_clk),
    .enable    (match_enable),
    .gated_clk (match_clk)
  );

  // STORED SIGNATURE
  always_ff @(posedge stored_clk or negedge rst_n)
    if (!rst_n)
      stored_held <= '0;
    else if (write_stored && window)
      stored_held <= stored_in;

  always_ff @(posedge stored_clk or negedge rst_n)
    if (!rst_n)
      stored <= '0;
    else if (!window && write_stored)
      stored <= stored_in;
    else if (!window && stored_waiting)
      stored <= stored_held;

  always_ff @(posedge stored_clk or negedge rst_n)
    if (!rst_n)
      stored_waiting <= 1'b0;
    else if (write_stored)
      stored_waiting <= window;
    else if (!window)
      stored_waiting <= 1'b0;

  // DISTANCE
  always_ff @(posedge distance_clk or negedge rst_n)
    if (!rst_n)
      distance_held <= '0;
    else if (write_distance && window)
      distance_held <= distance_in;

  always_ff @(posedge distance_clk or negedge rst_n)
    if (!rst_n)
      distance <= '0;
    else if (!window && write_distance)
      distance <= distance_in;
    else if (!window && distance_waiting)
      distance <= distance_held;

  always_ff @(posedge distance_clk or negedge rst_n)
    if (!rst_n)
      distance_waiting <= 1'b0;
    else if (write_distance)
      distance_waiting <= window;
    else if (!window)
      distance_waiting <= 1'b0;

  // The decoder may glitch when distance loads. That happens only at an edge
  // with sw3 low on both sides, where the reference plates are idle.
  always_comb
    for (int i = 0; i < 15; i++)
      reference[i] = (4'(i) < distance);

  // LIVE WORD
  // live_in is sampled in the start tick. A start raised in the fire tick
  // finds sw3 high, so the word waits one tick and reaches the row when sw3
  // is low again, at the latest together with the next rise of sw3.
  always_ff @(posedge live_held_clk or negedge rst_n)
    if (!rst_n)
      live_held <= '0;
    else
      live_held <= live_in;

  always_ff @(posedge live_clk or negedge rst_n)
    if (!rst_n)
      live <= '0;
    else
      live <= start ? live_in : live_held;

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n)
      live_waiting <= 1'b0;
    else
      live_waiting <= (start || live_waiting) && sw3;

  // DECISION
  // The row's latch has held match since the fire tick, so it is stable
  // when it is sampled at the end of the done tick.
  always_ff @(posedge match_clk or negedge rst_n)
    if (!rst_n)
      match <= 1'b0;
    else if (search_done)
      match <= match_in;

  always_ff @(posedge match_clk or negedge rst_n)
    if (!rst_n)
      done <= 1'b0;
    else
      done <= search_done;
endmodule
