// Sequencer and host registers of an Orcham match row behind a block clock gate.
`timescale 1ns/1ps

module orcham_logic (
  input  logic        clk,              // 10 MHz, one tick is 100 ns
  input  logic        rst_n,
  input  logic        start,
  input  logic        refresh,
  input  logic        write_stored,
  input  logic [15:0] stored_in,
  input  logic        write_distance,
  input  logic [3:0]  distance_in,
  input  logic [15:0] live_in,
  input  logic        match_in,
  output logic        sw1,
  output logic        sw2,
  output logic        sw3,
  output logic        sw4,
  output logic [15:0] stored,
  output logic [15:0] live,
  output logic [14:0] reference,
  output logic        busy,
  output logic        done,
  output logic        match
);
  logic gated_clk, phases_enable, registers_enable;
  logic search_done;

  // CLOCK GATE
  orcham_clock_gate gate (
    .clk       (clk),
    .enable    (phases_enable | registers_enable),
    .gated_clk (gated_clk)
  );

  // SEQUENCER
  orcham_phases phases (
    .gated_clk    (gated_clk),
    .rst_n        (rst_n),
    .start        (start),
    .refresh      (refresh),
    .sw1          (sw1),
    .sw2          (sw2),
    .sw3          (sw3),
    .sw4          (sw4),
    .busy         (busy),
    .done         (search_done),
    .clock_enable (phases_enable)
  );

  // HOST REGISTERS
  orcham_ctrl registers (
    .gated_clk      (gated_clk),
    .rst_n          (rst_n),
    .start          (start),
    .write_stored   (write_stored),
    .stored_in      (stored_in),
    .write_distance (write_distance),
    .distance_in    (distance_in),
    .live_in        (live_in),
    .match_in       (match_in),
    .busy           (busy),
    .sw3            (sw3),
    .search_done    (search_done),
    .stored         (stored),
    .live           (live),
    .reference      (reference),
    .match          (match),
    .done           (done),
    .clock_enable   (registers_enable)
  );
endmodule
