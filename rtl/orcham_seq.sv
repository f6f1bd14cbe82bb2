// Phase sequencer for the four switch wires of an Orcham match row, with its own clock gate.
`timescale 1ns/1ps

module orcham_seq (
  input  logic clk,       // 10 MHz, one tick is 100 ns
  input  logic rst_n,
  input  logic start,     // search request, one tick per request
  input  logic refresh,   // auto-zero request, one tick per pulse
  output logic sw1,
  output logic sw2,
  output logic sw3,
  output logic sw4,
  output logic busy,
  output logic done
);
  logic gated_clk, clock_enable;

  orcham_clock_gate gate (
    .clk       (clk),
    .enable    (clock_enable),
    .gated_clk (gated_clk)
  );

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
    .done         (done),
    .clock_enable (clock_enable)
  );
endmodule
