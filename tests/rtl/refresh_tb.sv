// Row-age check of the sequencer under repeated short sleeps and one-cycle wakes.
`timescale 1ns / 1ps

module refresh_tb;
  localparam int PERIOD = 300;      // refresh cycles, as in the product
  localparam int AGE_LIMIT = 340;   // cycles; 17 us at 20 MHz
  localparam int PGOOD_DELAY = 3;   // cycles from hdr_en to pgood

  logic clk = 1'b0;
  logic sleep_n = 1'b0;
  logic [3:0] addr = '0;
  logic [15:0] din = '0;
  logic we = 1'b0, re = 1'b0;
  logic pgood = 1'b0;
  logic [3:0] row;
  logic tog, act, wsel, uread, hdr_en, iso, ready;
  logic [15:0] din_q;

`ifdef GATES
  // The power-up loader forces the netlist's flop pins, and Icarus joins a pin with the net of its
  // port, so the netlist's inputs are driven through copies to keep the testbench's own unforced.
  wire clk_in = clk, sleep_n_in = sleep_n, we_in = we, re_in = re, pgood_in = pgood;
  wire [3:0] addr_in = addr;
  wire [15:0] din_in = din;

  tapram_sequencer dut (.clk(clk_in), .sleep_n(sleep_n_in), .addr(addr_in), .din(din_in), .we(we_in), .re(re_in),
                        .pgood(pgood_in), .*);
`else
  tapram_sequencer #(.REFRESH_CYCLES(PERIOD)) dut (.*);
`endif

  always #25 clk = ~clk;

  // RAIL MODEL
  int rail = 0;
  always @(posedge clk) begin
    rail <= hdr_en ? (rail < PGOOD_DELAY ? rail + 1 : rail) : 0;
    pgood <= hdr_en && rail >= PGOOD_DELAY - 1;
  end

  // ROW AGE SCOREBOARD
  int age [16];
  int worst = 0, failures = 0, unknown = 0, cycle = 0;
  bit counting = 1'b0;

  always @(posedge clk) begin
    cycle <= cycle + 1;
    if (counting) begin
      foreach (age[r]) begin
        age[r] <= (act && row == r) ? 0 : age[r] + 1;
        if (age[r] > worst) worst = age[r];
        if (age[r] > AGE_LIMIT && age[r] - 1 <= AGE_LIMIT) begin
          failures++;
          $display("row %0d is %0d cycles old at cycle %0d", r, age[r], cycle);
        end
      end
      if ((^{row, tog, act, wsel, uread, hdr_en, iso, ready}) === 1'bx) begin
        if (unknown < 3) $display("unknown output at cycle %0d: %b %b %b %b %b %b %b %b", cycle, row, tog, act, wsel, uread, hdr_en, iso, ready);
        unknown++;
      end
    end
  end

  task automatic cycles(int count);
    repeat (count) @(posedge clk);
    #2;
  endtask

  task automatic access(int row_index);
    addr = row_index[3:0];
    re = 1'b1;
    we = 1'b1;
    cycles(1);
    re = 1'b0;
    we = 1'b0;
  endtask

  initial begin
    // power-up wake: sleep_n low for two cycles, then high
    cycles(2);
    sleep_n = 1'b1;
    cycles(20);
    foreach (age[r]) age[r] = 0;
    counting = 1'b1;

    // awake 4 cycles with one access, asleep 10, round robin from row 0
    for (int loop = 0; loop < 200; loop++) begin
      access(loop % 16);
      cycles(3);
      sleep_n = 1'b0;
      cycles(10);
      sleep_n = 1'b1;
    end

    // one-cycle wakes every 298 cycles
    for (int loop = 0; loop < 6; loop++) begin
      sleep_n = 1'b0;
      cycles(297);
      sleep_n = 1'b1;
      cycles(1);
    end

    // awake, one access every 63 cycles
    for (int loop = 0; loop < 40; loop++) begin
      access(loop % 16);
      cycles(62);
    end

    $display("worst_age_cycles = %0d", worst);
    $display("unknown_cycles = %0d", unknown);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
