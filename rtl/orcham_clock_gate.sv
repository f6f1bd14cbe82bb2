// Latch-based clock gate in the form of the kit's integrated gate (sky130_fd_sc_hd__dlclkp).
`timescale 1ns/1ps

module orcham_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);
  logic enable_held;

  always_latch
    if (!clk) enable_held = enable;

  assign gated_clk = clk & enable_held;
endmodule
