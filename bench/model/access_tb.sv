// Read access of the macro model: row 15 after row 7 with the opposite data, then row 7 again.
`timescale 1ns / 1ps

module model_access_tb;

  localparam real PERIOD_NS = 50.0;
  localparam real LAUNCH_NS = 2.0;   // host outputs change after the rising edge
  localparam logic [15:0] DATA = 16'hC3A5;

  logic        clk = 1'b0;
  logic        sleep_n = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] din = '0;
  logic        we = 1'b0;
  logic        re = 1'b0;
  real         vref;
  logic [15:0] dout;
  logic        ready;
  real         vdd_v;
  int          errors = 0;
  real         worst_ns = -1.0;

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

  // DOUT EDGES
  // Each bit's last change after the read word line is its access time.
  real last_change_ns [16];
  for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : g_edges
    always @(dout[bit_index]) last_change_ns[bit_index] = $realtime;
  end

  task automatic cycle(input logic s, input logic [3:0] a, input logic [15:0] d, input logic w, input logic r);
    @(posedge clk);
    #(LAUNCH_NS);
    sleep_n = s; addr = a; din = d; we = w; re = r;
  endtask

  // ready only changes at a rising edge, so its level at the falling edge is the one the next edge sees
  always @(negedge clk)
    if ((we || re) && ready !== 1'b1) begin
      $display("an access is issued while ready is %b", ready);
      errors++;
    end

  task automatic check_read(input logic [15:0] expected, input logic timed);
    real rwl_ns, access_ns;
    @(posedge clk);
    rwl_ns = -1.0;
    #1;
    for (int b = 0; b < 16; b++) last_change_ns[b] = -1.0;
    #39;
    rwl_ns = dut.core.rwl_rise_ns;
    if (dout !== expected) begin
      $display("read gave %h, not %h", dout, expected);
      errors++;
    end
    if (timed) begin
      access_ns = -1.0;
      for (int b = 0; b < 16; b++)
        if (last_change_ns[b] - rwl_ns > access_ns) access_ns = last_change_ns[b] - rwl_ns;
      for (int b = 0; b < 16; b++)
        if (last_change_ns[b] < rwl_ns) begin
          $display("dout%0d did not change in a read that flips every bit", b);
          errors++;
        end
      if (access_ns > worst_ns) worst_ns = access_ns;
    end
  endtask

  initial begin
    if (!$value$plusargs("vdd=%f", vdd_v)) vdd_v = 1.8;
    vref = vdd_v - 0.2;
    #(LAUNCH_NS);

    // power-up: two cycles with sleep_n low, then three idle
    sleep_n = 1'b0;
    cycle(1'b0, 4'd0, '0, 1'b0, 1'b0);
    repeat (3) cycle(1'b1, 4'd0, '0, 1'b0, 1'b0);

    cycle(1'b1, 4'd7, DATA, 1'b1, 1'b0);
    cycle(1'b1, 4'd15, ~DATA, 1'b1, 1'b0);
    cycle(1'b1, 4'd7, '0, 1'b0, 1'b1);
    cycle(1'b1, 4'd15, '0, 1'b0, 1'b1);
    cycle(1'b1, 4'd7, '0, 1'b0, 1'b1);
    cycle(1'b1, 4'd0, '0, 1'b0, 1'b0);
  end

  initial begin
    // the reads are sampled at the edges after their cycles
    repeat (7) @(posedge clk);
    #(LAUNCH_NS + 1);
    fork
      begin
        check_read(DATA, 1'b0);
        check_read(~DATA, 1'b1);
        check_read(DATA, 1'b1);
      end
    join
    #100;
    if (errors == 0 && worst_ns > 0.0) $display("t_access_model_ns = %.4f", worst_ns);
    else $display("ERROR: %0d wrong reads or dout bits that did not change", errors);
    $finish;
  end

endmodule
