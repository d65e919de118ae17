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
  localparam int ROWS = 16;

  typedef enum logic [2:0] {
    SLEEP   = 3'd0,  // header off, clock gated
    WAKE    = 3'd1,  // header on, waiting for pgood
    AWAKE   = 3'd2,
    ENTRY   = 3'd3,  // due pass before gating
    ISOLATE = 3'd4,  // clamps on, header still on
    POWERUP = 3'd5,  // timed pass: waiting for pgood
    REFRESH = 3'd6   // timed pass: 16 rows
  } state_t;

  state_t state;
  logic sleep_n_q;         // ungated sampler
  logic pgood_q;
  logic hdr_q, iso_q, ready_q;
  logic alive;             // set by the first wake
  logic [3:0] refresh_row;
  logic [4:0] pass_left;   // rows still due in the current pass
  logic timer_clear;
  logic expire;
  logic gclk;

  // SLEEP_N SAMPLER
  always_ff @(posedge clk)
    sleep_n_q <= sleep_n;

  // RIPPLE TIMER
  // Stage 0 alone sees clk; each later stage toggles on the fall of the one before it.
  logic [TIMER_BITS-1:0] count;

  always_ff @(posedge clk or posedge timer_clear)
    if (timer_clear) count[0] <= 1'b0;
    else             count[0] <= ~count[0];

  for (genvar stage = 1; stage < TIMER_BITS; stage++) begin : g_ripple
    always_ff @(negedge count[stage-1] or posedge timer_clear)
      if (timer_clear) count[stage] <= 1'b0;
      else             count[stage] <= ~count[stage];
  end

  assign expire = (count == REFRESH_CYCLES - 1);

  // CLOCK GATE
  logic clock_enable;

  assign clock_enable = (state != SLEEP) | expire | sleep_n;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clk),
    .GATE (clock_enable),
    .GCLK (gclk)
  );

  // ACCESS DECODE
  logic user, wake_now, awake_now, start_pass, refresh_now, asleep;

  assign user = re | we;
  assign asleep = (state == SLEEP) | (state == ENTRY) | (state == ISOLATE) | (state == POWERUP) | (state == REFRESH);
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
      // A wake clears every state register but the refresh row, which the first wake alone sets.
      state <= WAKE;
      hdr_q <= 1'b1;
      iso_q <= 1'b1;
      ready_q <= 1'b0;
      row <= 4'd0;
      tog <= 1'b0;
      alive <= 1'b1;
      if (alive) refresh_row <= refresh_row;
      else       refresh_row <= 4'd0;  // also when alive is unknown in simulation
    end else begin
      case (state)
        SLEEP: begin
          hdr_q <= expire;
          iso_q <= 1'b1;
          ready_q <= 1'b0;
          if (expire) state <= POWERUP;
        end

        WAKE, AWAKE: if (awake_now) begin
          iso_q <= 1'b0;
          hdr_q <= 1'b1;
          ready_q <= sleep_n;
          if (sleep_n) state <= AWAKE;
          else         state <= ENTRY;
          if (user) begin
            row <= addr;
            act <= 1'b1;
            wsel <= we;
            uread <= re;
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

        POWERUP: if (pgood_q) begin
          iso_q <= 1'b0;
          state <= REFRESH;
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
  // While the rail comes up, iso falls and ready rises at the edge that samples pgood high.
  logic waiting;

  assign waiting = (state == WAKE) | (state == POWERUP);
  assign iso = waiting ? ~pgood_q : iso_q;
  assign ready = pgood_q & (state == WAKE ? sleep_n_q : ready_q);
  assign hdr_en = hdr_q | sleep_n_q;

endmodule
