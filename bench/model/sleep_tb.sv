// A long sleep of the macro model with its timed refresh passes, then a wake and every row read.
`timescale 1ns / 1ps

module model_sleep_tb;

  localparam real PERIOD_NS = 50.0;
  localparam real LAUNCH_NS = 2.0;
  localparam real SAMPLE_NS = 40.0;
  localparam int SLEEP_CYCLES = 4000;  // 200 us, about 13 timed passes

  logic        clk = 1'b0;
  logic        sleep_n = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] din = '0;
  logic        we = 1'b0;
  logic        re = 1'b0;
  real         vref = 1.6;
  logic [15:0] dout;
  logic        ready;
  int          errors = 0;
  int          checked = 0;
  int          passes = 0;

  tapram_macro_model dut (.*);

  initial begin
    #(PERIOD_NS);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  always @(posedge dut.hdr_en) if (sleep_n === 1'b0) passes++;

  function automatic logic [15:0] word(input int r);
    return 16'(32'h1234 * (r + 1)) ^ 16'(r << 12);
  endfunction

  task automatic cycle(input logic s, input logic [3:0] a, input logic [15:0] d, input logic w, input logic r);
    @(posedge clk);
    #(LAUNCH_NS);
    sleep_n = s; addr = a; din = d; we = w; re = r;
  endtask

  task automatic wait_ready();
    for (int k = 0; k < 20 && ready !== 1'b1; k++) cycle(1'b1, '0, '0, 1'b0, 1'b0);
    if (ready !== 1'b1) begin
      $display("ERROR: ready never rose");
      $finish;
    end
  endtask

  initial begin : host
    int wake_passes;
    vref = dut.core.vdd_v - 0.2;
    #(LAUNCH_NS);
    cycle(1'b0, '0, '0, 1'b0, 1'b0);
    wait_ready();
    for (int r = 0; r < 16; r++) cycle(1'b1, 4'(r), word(r), 1'b1, 1'b0);

    repeat (SLEEP_CYCLES) cycle(1'b0, '0, '0, 1'b0, 1'b0);
    wake_passes = passes;
    wait_ready();

    for (int r = 0; r < 16; r++) begin
      logic [15:0] expected;
      expected = word(r);
      cycle(1'b1, 4'(r), '0, 1'b0, 1'b1);
      @(posedge clk);
      #(SAMPLE_NS);
      for (int b = 0; b < 16; b++) if (dout[b] !== expected[b]) errors++;
      checked += 16;
      if (dout !== expected) $display("* row %0d read %h, not %h", r, dout, expected);
    end
    $display("sleep_us = %0.1f", SLEEP_CYCLES * PERIOD_NS / 1000.0);
    $display("timed_passes = %0d", wake_passes);
    $display("bits_checked = %0d", checked);
    $display("bit_errors = %0d", errors);
    $finish;
  end

endmodule
