// Real-number model of an Orcham match row, with fg in volts from the auto-zeroed trip point.
`timescale 1ns/1ps

module orcham_model #(
  parameter real CU    = 8.5e-15,    // unit capacitor (F)
  parameter real CPAR  = 39e-15,     // parasitic capacitance on fg (F)
  parameter real VOFF  = 1e-3,       // fg just after the reset switch opens (V)
  parameter real ILEAK = -0.3e-12,   // current into fg while it floats (A)
  parameter real VDD   = 1.8         // plate swing (V)
) (
  input  logic        sw1,
  input  logic        sw2,
  input  logic        sw3,
  input  logic        sw4,
  input  logic [15:0] stored,
  input  logic [15:0] live,
  input  logic [14:0] reference,
  output logic        match,
  output logic        match_b
);
  real     cu, cpar, voff, ileak, vdd;
  real     fg = 0.0;                // V
  real     plate_shift = 0.0;       // V, what the plates add to fg while sw3 is high
  realtime updated = 0.0;           // ns, fg holds its leakage up to here
  realtime sw3_rose = -1.0;         // ns
  realtime moved_at;
  bit      reset_closed = 1'b0;
  int      plate_moves = 0;         // stored, live or reference moved while sw3 was high
  int      unknown_plates = 0;      // X or Z on a data input while sw3 was high

  initial begin
    match   = 1'b0;
    match_b = 1'b1;
  end

  // PARAMETERS
  // A plusarg that does not read as one number stops the run, because Icarus
  // would read it as 0 with no more than a warning.
  function automatic real plusarg(input string name, input real fallback);
    string text, rest;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text))
      return fallback;
    if ($sscanf(text, "%g%s", value, rest) != 1)
      $fatal(1, "orcham_model: +%s=%s is not a number", name, text);
    return value;
  endfunction

  initial begin
    cu    = plusarg("orcham_cu", CU);
    cpar  = plusarg("orcham_cpar", CPAR);
    voff  = plusarg("orcham_voff", VOFF);
    ileak = plusarg("orcham_ileak", ILEAK);
    vdd   = plusarg("orcham_vdd", VDD);
    if (cu <= 0.0 || cpar < 0.0 || vdd <= 0.0)
      $fatal(1, "orcham_model: Cu = %g, Cpar = %g, VDD = %g", cu, cpar, vdd);
  end

  // EQUATIONS
  function automatic real total_capacitance();
    return 31.5 * cu + cpar;
  endfunction

  function automatic real unit_step();
    return vdd * cu / total_capacitance();
  endfunction

  function automatic int distance();
    return $countones(stored ^ live);
  endfunction

  function automatic int reference_distance();
    return $countones(reference);
  endfunction

  function automatic real plate_shift_now();
    if (sw3 !== 1'b1)
      return 0.0;
    return (reference_distance() - distance() + 0.5) * unit_step();
  endfunction

  // fg at this moment, with the leakage since the last input event
  function automatic real node_voltage();
    if (reset_closed)
      return 0.0;
    return fg + ileak * ($realtime - updated) * 1e-9 / total_capacitance();
  endfunction

  // NODE
  // The reset switch holds fg at the trip point while it is closed, and the
  // plates then move charge through it instead of moving fg.
  task automatic follow_inputs();
    bit  closed;
    real shift;
    closed = (sw1 === 1'b1) && (sw2 === 1'b0);
    shift  = plate_shift_now();
    fg     = node_voltage();
    if (closed)
      fg = 0.0;
    else if (reset_closed)
      fg = voff;
    else
      fg = fg + shift - plate_shift;
    plate_shift  = shift;
    reset_closed = closed;
    updated      = $realtime;
  endtask

  task automatic set_leakage(input real amps);
    follow_inputs();
    ileak = amps;
  endtask

  always @(sw1 or sw2 or sw3 or stored or live or reference)
    follow_inputs();

  // DECISION
  always @(posedge sw4) begin
    follow_inputs();
    match   = fg > 0.0;
    match_b = !match;
  end

  // PLATE MOVES
  // Data may change in the same time step as sw3 rises or falls, when the
  // plates move anyway. The check waits 1 ps so that every change of that
  // step has landed before it looks at sw3.
  always @(posedge sw3)
    sw3_rose = $realtime;

  always @(stored or live or reference)
    if (sw3 === 1'b1) begin
      moved_at = $realtime;
      #0.001;
      if (sw3 === 1'b1 && sw3_rose < moved_at) begin
        plate_moves++;
        $error("orcham_model: plates moved at %0t while sw3 was high", moved_at);
      end
    end

  always @(posedge sw3) begin
    #0.001;
    if ((^{stored, live, reference}) === 1'bx) begin
      unknown_plates++;
      $error("orcham_model: unknown data on the plates at %0t", $realtime);
    end
  end
endmodule
