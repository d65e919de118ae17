// Wake-up of the macro model from a gated periphery, as the wake bench runs it.
`timescale 1ns / 1ps

module model_wake_tb;

  localparam real PERIOD_NS = 50.0;
  localparam real LAUNCH_NS = 2.0;
  localparam real SAMPLE_NS = 40.0;
  localparam logic [15:0] DATA = 16'h3C5A;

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
  real         rise_ns = -1.0;
  real         last_change_ns = -1.0;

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

  always @(dout) last_change_ns = $realtime;

  task automatic cycle(input logic s, input logic [3:0] a, input logic [15:0] d, input logic w, input logic r);
    @(posedge clk);
    #(LAUNCH_NS);
    if (s && !sleep_n) rise_ns = $realtime;
    sleep_n = s; addr = a; din = d; we = w; re = r;
  endtask

  initial begin : host
    logic was_ready;
    real edge_ns;
    if (!$value$plusargs("vdd=%f", vdd_v)) vdd_v = 1.8;
    vref = vdd_v - 0.2;
    #(LAUNCH_NS);

    // power-up, two writes and a read
    repeat (1) cycle(1'b0, 4'd0, '0, 1'b0, 1'b0);
    repeat (6) cycle(1'b1, 4'd0, '0, 1'b0, 1'b0);
    cycle(1'b1, 4'd3, DATA, 1'b1, 1'b0);
    cycle(1'b1, 4'd12, ~DATA, 1'b1, 1'b0);
    cycle(1'b1, 4'd3, '0, 1'b0, 1'b1);

    // long enough for the entry pass, isolation and the rail discharge
    repeat (22) cycle(1'b0, 4'd0, '0, 1'b0, 1'b0);
    if (dut.hdr_en !== 1'b0 || dut.core.vvdd != 0.0) begin
      $display("ERROR: the periphery is not gated before the wake");
      $finish;
    end

    // the wake: row 12 read every cycle, so the first right read flips every dout bit
    for (int index = 0; index < 12; index++) begin
      cycle(1'b1, 4'd12, '0, 1'b0, 1'b1);
      @(posedge clk);
      was_ready = ready;
      edge_ns = $realtime;
      #(SAMPLE_NS - LAUNCH_NS);
      if (was_ready === 1'b1) begin
        if (dout !== ~DATA) begin
          $display("ERROR: the first read at ready gave %h, not %h", dout, ~DATA);
          $finish;
        end
        $display("t_wake_model_ns = %0.3f", last_change_ns - rise_ns);
        $finish;
      end
      #(PERIOD_NS - SAMPLE_NS - 1.0);
    end
    $display("ERROR: ready never rose after the wake");
    $finish;
  end

endmodule
