// Node step per mismatched bit of the real-number row model, as the model bench takes it.
`timescale 1ns/1ps

module model_step_tb;
  localparam time TICK = 100ns;

  logic        sw1 = 1'b0, sw2 = 1'b1, sw3 = 1'b0, sw4 = 1'b0;
  logic [15:0] stored = '0, live = '0;
  logic [14:0] reference = '0;
  logic        match, match_b;

  orcham_model row (
    .sw1       (sw1),
    .sw2       (sw2),
    .sw3       (sw3),
    .sw4       (sw4),
    .stored    (stored),
    .live      (live),
    .reference (reference),
    .match     (match),
    .match_b   (match_b)
  );

  // PATTERN
  // The mismatched live bits fill from the top, as in the transistor bench.
  function automatic logic [15:0] live_word(input int distance);
    live_word = '0;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (bit_index > 15 - distance) live_word[bit_index] = 1'b1;
  endfunction

  function automatic logic [14:0] thermometer(input int distance);
    thermometer = '0;
    for (int bit_index = 0; bit_index < 15; bit_index++)
      if (bit_index < distance) thermometer[bit_index] = 1'b1;
  endfunction

  // SEARCH
  // 4-tick auto-zero, release, then the equalize tick; fg is read at its end
  task automatic node_at_equalize(input int reference_distance, input int distance, output real node);
    sw1 = 1'b1;
    #(TICK) sw2 = 1'b0;
    #(4 * TICK) sw2 = 1'b1;
    #(TICK) sw1 = 1'b0;
    stored = '0;
    live = live_word(reference_distance);
    if (distance > reference_distance) live[15 - reference_distance] = 1'b1;
    reference = thermometer(reference_distance);
    #(TICK) sw1 = 1'b1;
    sw3 = 1'b1;
    #(TICK - 5ns) node = row.fg;
    #(5ns) sw1 = 1'b0;
    #(2 * TICK) sw4 = 1'b1;
    #(TICK) sw4 = 1'b0;
    sw3 = 1'b0;
    #(TICK);
  endtask

  initial begin
    real near, far;
    int distances [3] = '{0, 7, 15};
    #(TICK);
    foreach (distances[index]) begin
      node_at_equalize(distances[index], distances[index], near);
      node_at_equalize(distances[index], distances[index] + 1, far);
      $display("model_step_mv %0d = %.6f", distances[index], (near - far) * 1e3);
    end
    $finish;
  end
endmodule
