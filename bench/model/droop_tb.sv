// Storage node of a written 1 and 0 in the core model, held with the periphery gated.
`timescale 1ns / 1ps

module model_droop_tb;

  logic        clk = 1'b0;
  logic [3:0]  row = '0;
  logic        tog = 1'b0;
  logic        act = 1'b0;
  logic        wsel = 1'b0;
  logic        uread = 1'b0;
  logic [15:0] din = 16'h0001;  // bit 0 holds the 1, bit 1 the 0
  logic        hdr_en = 1'b0;
  logic        iso = 1'b1;
  real         vref;
  logic [15:0] dout;
  logic        pgood;

  tapram_core_model dut (.*);

  initial begin : record
    real write_vdd, temp_c, step_us, stop_us, start_ns;
    #1;
    if (!$value$plusargs("write_vdd=%f", write_vdd)) write_vdd = dut.vdd_v;
    if ($value$plusargs("temp=%f", temp_c)) dut.temp_c = temp_c;
    if (!$value$plusargs("step_us=%f", step_us)) step_us = 1.0;
    if (!$value$plusargs("stop_us=%f", stop_us)) stop_us = 100.0;
    dut.vdd_v = write_vdd;
    vref = write_vdd - 0.2;

    // wake, one write of row 0, gate
    hdr_en = 1'b1;
    #(dut.t_pgood_ns + dut.t_rail_ns + 10.0);
    iso = 1'b0;
    #25;
    act = 1'b1; wsel = 1'b1;
    #5 clk = 1'b1;
    #25 clk = 1'b0;
    #(dut.write_pulse_ns + 1.0);
    act = 1'b0; wsel = 1'b0;
    iso = 1'b1;
    #5 hdr_en = 1'b0;

    start_ns = dut.time_written[0][0];
    $display("time_us,v_one,v_zero");
    for (real t_us = 0.0; t_us <= stop_us + 1e-9; t_us += step_us) begin
      if (start_ns + t_us * 1000.0 > $realtime) #(start_ns + t_us * 1000.0 - $realtime);
      $display("%0.4f,%0.6f,%0.6f", t_us, dut.level_now(0, 0), dut.level_now(0, 1));
    end
    $finish;
  end

endmodule
