// Round-robin refresh, sleep and wake sequencer of the tapram macro.
`timescale 1ns / 1ps

module tapram_sequencer #(
  parameter int REFRESH_CYCLES = 300  // 15 us at 20 MHz
) (
  input  logic        clk,
  input  logic        sleep_n,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  input  logic        we,
  input  logic        re,
  input  logic        pgood,
  output logic [3:0]  row,
  output logic        tog,
  output logic        act,
  output logic        wsel,
  output logic        uread,
  output logic [15:0] din_q,
  output logic        hdr_en,
  output logic        iso,
  output logic        ready
);

  localparam int TIMER_BITS = $clog2(REFRESH_CYCLES);

  // States, in a plain vector so that a testbench can set any power-up value, the unused one too
  localparam logic [2:0] SLEEP   = 3'd0;  // header off, clock gated
  localparam logic [2:0] WAKE    = 3'd1;  // header on, waiting for pgood
  localparam logic [2:0] AWAKE   = 3'd2;
  localparam logic [2:0] ENTRY   = 3'd3;  // due pass before gating
  localparam logic [2:0] ISOLATE = 3'd4;  // clamps on, header still on
  localparam logic [2:0] POWERUP = 3'd5;  // timed pass: waiting for pgood
  localparam logic [2:0] REFRESH = 3'd6;  // timed pass: 16 rows

  logic [2:0] state;
  logic sleep_n_q;         // ungated sampler
  logic pgood_q;
  logic hdr_q, iso_q;
  logic [3:0] refresh_row; // no reset: any row starts a valid pass
  logic [4:0] pass_left;   // rows still due in the current pass
  logic timer_clear;
  logic timer_clear_late;  // timer_clear again on the falling edge
  logic expire;
  logic gclk;

  // SLEEP_N SAMPLER
  always_ff @(posedge clk)
    sleep_n_q <= sleep_n;

  // RIPPLE TIMER
  // Stage 0 alone sees clk. Each later stage is clocked through a kit inverter on the stage before
  // it, so that the flow can declare the stage's generated clock on a gate and not on a register.
  logic [TIMER_BITS-1:0] count;
  logic [TIMER_BITS-1:0] stage_clock;

  assign stage_clock[0] = clk;

  for (genvar stage = 1; stage < TIMER_BITS; stage++) begin : g_ripple
    sky130_fd_sc_hd__clkinv_1 stage_inverter (
      .A (count[stage-1]),
      .Y (stage_clock[stage])
    );
  end

  for (genvar stage = 0; stage < TIMER_BITS; stage++) begin : g_stage
    always_ff @(posedge stage_clock[stage] or posedge timer_clear_late)
      if (timer_clear_late) count[stage] <= 1'b0;
      else                  count[stage] <= ~count[stage];
  end

  // The clear is taken from the falling edge, so it releases half a cycle after the rising edge
  // and clear of every stage's clock, which the ripple delays spread over several ns.
  always_ff @(negedge gclk)
    timer_clear_late <= timer_clear;

  // The count stands at 0 for the two edges after a pass starts, so the period is REFRESH_CYCLES.
  assign expire = (count == TIMER_BITS'(REFRESH_CYCLES - 2));

  // CLOCK GATE
  // A set clear also opens the gate, because at power-up it can be set with the state in SLEEP and
  // would otherwise hold the timer at 0 for good.
  logic clock_enable;

  assign clock_enable = (state != SLEEP) | expire | sleep_n | timer_clear | timer_clear_late;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clk),
    .GATE (clock_enable),
    .GCLK (gclk)
  );

  // ACCESS DECODE
  logic user, wake_now, awake_now, start_pass, refresh_now, asleep;

  assign user = re | we;
  assign asleep = (state != WAKE) & (state != AWAKE);
  assign wake_now = sleep_n & (~sleep_n_q | asleep);
  assign awake_now = (state == AWAKE) | (state == WAKE) & pgood_q;
  assign start_pass = wake_now | expire;

  always_comb begin
    refresh_now = 1'b0;
    if (pass_left != 5'd0 && !start_pass)
      case (state)
        AWAKE, WAKE:    refresh_now = awake_now & ~user;
        ENTRY, REFRESH: refresh_now = 1'b1;
        POWERUP:        refresh_now = pgood_q;
        default:        refresh_now = 1'b0;
      endcase
  end

  // STATE
  always_ff @(posedge gclk) begin
    pgood_q <= pgood;
    timer_clear <= start_pass;
    tog <= ~tog;
    din_q <= din;
    act <= 1'b0;
    wsel <= 1'b0;
    uread <= 1'b0;

    if (start_pass)
      pass_left <= 5'd16;
    else if (refresh_now)
      pass_left <= pass_left - 5'd1;

    if (refresh_now) begin
      refresh_row <= refresh_row + 4'd1;
      row <= refresh_row;
      act <= 1'b1;
    end

    if (wake_now) begin
      // The refresh row is kept, so the new pass starts where the abandoned one stopped.
      state <= WAKE;
      hdr_q <= 1'b1;
      iso_q <= 1'b1;
      row <= 4'd0;
      tog <= 1'b0;
    end else begin
      case (state)
        SLEEP: begin
          hdr_q <= expire;
          iso_q <= 1'b1;
          if (expire) state <= POWERUP;
        end

        WAKE, AWAKE: begin
          hdr_q <= 1'b1;
          if (awake_now) begin
            iso_q <= 1'b0;
            if (sleep_n) state <= AWAKE;
            else         state <= ENTRY;
            if (user) begin
              row <= addr;
              act <= 1'b1;
              wsel <= we;
              uread <= re;
            end
          end
        end

        ENTRY: if (pass_left == 5'd0 && !expire) begin
          iso_q <= 1'b1;
          state <= ISOLATE;
        end

        ISOLATE: if (expire) begin
          state <= POWERUP;  // header still on, so the pass starts after one precharge cycle
        end else begin
          hdr_q <= 1'b0;
          state <= SLEEP;
        end

        POWERUP: begin
          hdr_q <= 1'b1;
          if (pgood_q) begin
            iso_q <= 1'b0;
            state <= REFRESH;
          end
        end

        REFRESH: if (pass_left == 5'd0 && !expire) begin
          iso_q <= 1'b1;
          state <= ISOLATE;
        end

        default: state <= SLEEP;
      endcase
    end
  end

  // OUTPUTS
  // While the rail comes up, iso falls and ready rises at the edge that samples pgood high. ready
  // takes sleep_n from the one flop that is clocked in sleep, so it is low from the first edge
  // that samples sleep_n low, whatever the state at power-up.
  logic waiting;

  assign waiting = (state == WAKE) | (state == POWERUP);
  assign iso = waiting ? ~pgood_q : iso_q;
  assign ready = pgood_q & sleep_n_q & ((state == WAKE) | (state == AWAKE));
  assign hdr_en = hdr_q | sleep_n_q;

endmodule
