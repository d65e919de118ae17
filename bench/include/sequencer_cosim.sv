// The sequencer as the whole-macro benches run it in Icarus through d_cosim.
`timescale 1ns / 1ps

module tapram_sequencer_cosim #(
  parameter int REFRESH_CYCLES = 300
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

  tapram_sequencer #(.REFRESH_CYCLES(REFRESH_CYCLES)) sequencer (.*);

  // Icarus starts every flop at X. The power-up wake loads all of them but the refresh row, which
  // has no reset because a pass may start at any row, so the benches start it at row 0.
  initial sequencer.refresh_row = 4'd0;

endmodule
