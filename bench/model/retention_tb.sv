// Retention of the core model: a written 1 and 0 held with the periphery gated, then read.
`timescale 1ns / 1ps

module model_retention_tb;

  localparam logic [15:0] WORD = 16'h5555;  // ones and zeros side by side
  localparam real SHORTEST_NS = 100.0;
  localparam real LONGEST_NS = 1.0e12;      // 1000 s

  logic        clk = 1'b0;
  logic [3:0]  row = '0;
  logic        tog = 1'b0;
  logic        act = 1'b0;
  logic        wsel = 1'b0;
  logic        uread = 1'b0;
  logic [15:0] din = WORD;
  logic        hdr_en = 1'b0;
  logic        iso = 1'b1;
  real         vref;
  logic [15:0] dout;
  logic        pgood;
  real         write_vdd;
  real         temp_c;

  tapram_core_model dut (.*);

  task automatic clock_cycle(input logic access, input logic write, input logic read);
    act = access; wsel = write; uread = read; tog = ~tog;
    #5 clk = 1'b1;
    #25 clk = 1'b0;
    #25;
    act = 1'b0; wsel = 1'b0; uread = 1'b0;
  endtask

  task automatic wake();
    hdr_en = 1'b1;
    #(dut.t_pgood_ns + dut.t_rail_ns + 10.0);
    iso = 1'b0;
    #25;
  endtask

  task automatic gate();
    iso = 1'b1;
    #5 hdr_en = 1'b0;
    #50;
  endtask

  // one write, one hold, one read: the bits that read wrong
  task automatic trial(input real hold_ns, output logic [15:0] wrong);
    wake();
    clock_cycle(1'b1, 1'b1, 1'b0);
    gate();
    #(hold_ns);
    wake();
    clock_cycle(1'b1, 1'b0, 1'b1);
    wrong = dout ^ WORD;
    gate();
  endtask

  initial begin : search
    real low_ns, high_ns, middle_ns;
    logic [15:0] wrong;
    #1;
    if (!$value$plusargs("write_vdd=%f", write_vdd)) write_vdd = dut.vdd_v;
    dut.vdd_v = write_vdd;
    if ($value$plusargs("temp=%f", temp_c)) dut.temp_c = temp_c;
    vref = write_vdd - 0.2;

    trial(SHORTEST_NS, wrong);
    if (wrong != '0) begin
      $display("ERROR: a read %0.1f ns after the write is wrong in bits %h", SHORTEST_NS, wrong);
      $finish;
    end
    trial(LONGEST_NS, wrong);
    if (wrong == '0) begin
      $display("* both levels still read right after %0.3g us, the end of the search", LONGEST_NS / 1000.0);
      $display("retention_model_us = %0.6g", LONGEST_NS / 1000.0);
      $finish;
    end

    // bisection on a log scale to 0.1 %
    low_ns = SHORTEST_NS;
    high_ns = LONGEST_NS;
    while (high_ns / low_ns > 1.001) begin
      middle_ns = $sqrt(low_ns * high_ns);
      trial(middle_ns, wrong);
      if (wrong == '0) low_ns = middle_ns;
      else high_ns = middle_ns;
    end
    trial(high_ns, wrong);
    $display("* first wrong: %s", (wrong & WORD) != '0 ? "a stored 1" : "a stored 0");
    $display("retention_model_us = %0.6g", low_ns / 1000.0);
    $finish;
  end

endmodule
