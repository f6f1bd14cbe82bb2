// Phase state machine of the Orcham sequencer, clocked by a gated clock that it enables.
`timescale 1ns/1ps

module orcham_phases (
  input  logic gated_clk,      // 10 MHz behind the gate, one tick is 100 ns
  input  logic rst_n,
  input  logic start,          // search request, one tick per request
  input  logic refresh,        // auto-zero request, one tick per pulse
  output logic sw1,
  output logic sw2,
  output logic sw3,
  output logic sw4,
  output logic busy,
  output logic done,
  output logic clock_enable    // ticks that this block needs
);
  localparam int SEARCHES_PER_AZ = 16;
  localparam int HOLD_TICKS = 4;          // sw2 low ticks of an auto-zero
  localparam int HOLD_TICKS_FIRST = 16;   // the same after reset
  localparam int FIRE_TICK = 3;

  typedef enum logic [1:0] {IDLE, AUTOZERO, SEARCH} phase_t;

  phase_t      phase, phase_next;
  logic [4:0]  tick, tick_next;             // tick within the phase
  logic [3:0]  search_count, search_count_next;
  logic        count_due, count_due_next;   // 16 searches since the last auto-zero
  logic        refresh_due, refresh_due_next;
  logic        first_az, first_az_next;     // the long auto-zero after reset is still to run
  logic        held, held_next;             // request waiting for its search
  logic        sw1_next, sw2_next, sw3_next, sw4_next, done_next;
  logic        schedule_enable, schedule_clk;

  logic [4:0]  hold_ticks;
  logic        request, az_last, search_last, az_begin, refresh_absorbed;

  // CLOCK ENABLE
  // start and refresh enter the gate enable directly, so no flop runs on the
  // free clock. Both must be synchronous to clk, like any other gate enable.
  // Extra gated edges while idle leave every register where it is.
  assign clock_enable = start | refresh | held | refresh_due | first_az | done
                      | (phase != IDLE);

  // NEXT STATE
  // One request can wait while a search or an auto-zero runs. A second start
  // before the waiting search begins is merged with it, so the host raises
  // start again no earlier than the fire tick of the search it asked for.
  assign hold_ticks  = first_az ? 5'(HOLD_TICKS_FIRST) : 5'(HOLD_TICKS);
  assign request     = start | held;
  assign az_last     = (phase == AUTOZERO) && (tick == hold_ticks + 5'd1);
  assign search_last = (phase == SEARCH) && (tick == 5'(FIRE_TICK));

  always_comb begin
    phase_next = phase;
    tick_next  = tick + 5'd1;
    case (phase)
      IDLE: begin
        tick_next = '0;
        if (first_az || refresh_due || refresh || (request && count_due))
          phase_next = AUTOZERO;
        else if (request)
          phase_next = SEARCH;
      end
      AUTOZERO:
        if (az_last) begin
          phase_next = IDLE;
          tick_next  = '0;
        end
      SEARCH:
        if (search_last) begin
          phase_next = IDLE;
          tick_next  = '0;
        end
      default: begin
        phase_next = IDLE;
        tick_next  = '0;
      end
    endcase
  end

  assign az_begin = (phase == IDLE) && (phase_next == AUTOZERO);

  // SCHEDULE CLOCK GATE
  // The search count and the auto-zero requests change only in these ticks,
  // so their flops skip the other ticks of a search.
  assign schedule_enable = refresh | refresh_due | first_az | az_begin | search_last;

  orcham_clock_gate schedule_gate (
    .clk       (gated_clk),
    .enable    (schedule_enable),
    .gated_clk (schedule_clk)
  );

  // A refresh seen up to the release edge (sw2 rising) is served by the
  // auto-zero under way, so it does not start another one.
  assign refresh_absorbed = az_begin || ((phase == AUTOZERO) && (tick <= hold_ticks));

  always_comb begin
    held_next         = request && !((phase == IDLE) && (phase_next == SEARCH));
    refresh_due_next  = (refresh_due || refresh) && !refresh_absorbed;
    first_az_next     = first_az && !az_last;
    search_count_next = search_count;
    count_due_next    = count_due;
    if (az_begin) begin
      search_count_next = '0;
      count_due_next    = 1'b0;
    end else if (search_last) begin
      search_count_next = search_count + 4'd1;
      if (search_count == 4'(SEARCHES_PER_AZ - 1))
        count_due_next = 1'b1;
    end
  end

  // OUTPUT DECODE
  // Every wire leaves a flop, so the row sees no decode glitch.
  always_comb begin
    sw1_next  = (phase_next == AUTOZERO) || ((phase_next == SEARCH) && (tick_next == '0));
    sw2_next  = !((phase_next == AUTOZERO) && (tick_next >= 5'd1) && (tick_next <= hold_ticks));
    sw3_next  = (phase_next == SEARCH);
    sw4_next  = (phase_next == SEARCH) && (tick_next == 5'(FIRE_TICK));
    done_next = search_last;
  end

  // busy is exactly held or sw3, and it goes only to the host and the register
  // window, which sample it at the clock, so it can be decoded without a flop.
  assign busy = held | sw3;

  // REGISTERS
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      tick  <= '0;
      held  <= 1'b0;
      sw1   <= 1'b0;
      sw2   <= 1'b1;
      sw3   <= 1'b0;
      sw4   <= 1'b0;
      done  <= 1'b0;
    end else begin
      phase <= phase_next;
      tick  <= tick_next;
      held  <= held_next;
      sw1   <= sw1_next;
      sw2   <= sw2_next;
      sw3   <= sw3_next;
      sw4   <= sw4_next;
      done  <= done_next;
    end

  always_ff @(posedge schedule_clk or negedge rst_n)
    if (!rst_n) begin
      search_count <= '0;
      count_due    <= 1'b0;
      refresh_due  <= 1'b0;
      first_az     <= 1'b1;
    end else begin
      search_count <= search_count_next;
      count_due    <= count_due_next;
      refresh_due  <= refresh_due_next;
      first_az     <= first_az_next;
    end
endmodule
