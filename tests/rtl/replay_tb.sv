// Replays a bench's cycle program through the sequencer and prints its outputs at every edge.
`timescale 1ns / 1ps

module replay_tb;
  parameter int PERIOD = 300;        // refresh cycles
  localparam int MAX_CYCLES = 4096;

  logic clk = 1'b0;
  logic sleep_n = 1'b0;
  logic [3:0] addr = '0;
  logic [15:0] din = '0;
  logic we = 1'b0, re = 1'b0;
  logic pgood = 1'b0;
  logic [3:0] row;
  logic tog, act, wsel, uread, hdr_en, iso, ready;
  logic [15:0] din_q;

  tapram_sequencer_cosim #(.REFRESH_CYCLES(PERIOD)) dut (.*);  // as the benches run it

  // PROGRAM
  // One word a cycle: sleep_n, addr[3:0], din[15:0], we, re
  logic [22:0] program_words [MAX_CYCLES];
  int cycles = 0;
  real pgood_ns = 15.0;
  string path;

  // CLOCK AND HOST
  // First rising edge at 50 ns; the host changes its outputs 2 ns after each edge, as in the benches.
  initial begin
    #25;
    forever #25 clk = ~clk;
  end

  // RAIL MODEL
  // pgood rises a fixed delay after hdr_en and falls with it.
  always @(posedge hdr_en) begin
    #(pgood_ns);
    if (hdr_en) pgood = 1'b1;
  end

  always @(negedge hdr_en)
    pgood = 1'b0;

  // TRACE
  int edge_index = 0;
  logic ready_before;

  always @(posedge clk) begin
    ready_before = ready;
    #1;
    $display("edge %0d ready %b hdr_en %b iso %b act %b row %0d wsel %b uread %b pgood %b state %0d",
             edge_index, ready_before, hdr_en, iso, act, row, wsel, uread, pgood, dut.sequencer.state);
    edge_index++;
  end

  initial begin
    if (!$value$plusargs("program=%s", path)) $fatal(1, "no +program=FILE");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles=N");
    void'($value$plusargs("pgood_ns=%f", pgood_ns));
    $readmemb(path, program_words, 0, cycles - 1);
    for (int index = 0; index < cycles; index++) begin
      {sleep_n, addr, din, we, re} = program_words[index];
      if (index == 0) #52;
      else #50;
    end
    $finish;
  end
endmodule
