// The tapram macro with its sequencer RTL around the real-number core model.
`timescale 1ns / 1ps

module tapram_macro_model #(
  parameter int REFRESH_CYCLES = 300  // 15 us at 20 MHz
) (
  input  logic        clk,
  input  logic        sleep_n,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  input  logic        we,
  input  logic        re,
  input  real         vref,   // V
  output logic [15:0] dout,
  output logic        ready
);

  logic [3:0]  row;
  logic        tog, act, wsel, uread, hdr_en, iso, pgood;
  logic [15:0] din_q;

  tapram_sequencer #(.REFRESH_CYCLES(REFRESH_CYCLES)) sequencer (
    .clk    (clk),
    .sleep_n(sleep_n),
    .addr   (addr),
    .din    (din),
    .we     (we),
    .re     (re),
    .pgood  (pgood),
    .row    (row),
    .tog    (tog),
    .act    (act),
    .wsel   (wsel),
    .uread  (uread),
    .din_q  (din_q),
    .hdr_en (hdr_en),
    .iso    (iso),
    .ready  (ready)
  );

  tapram_core_model core (
    .clk   (clk),
    .row   (row),
    .tog   (tog),
    .act   (act),
    .wsel  (wsel),
    .uread (uread),
    .din   (din_q),
    .hdr_en(hdr_en),
    .iso   (iso),
    .vref  (vref),
    .dout  (dout),
    .pgood (pgood)
  );

endmodule
