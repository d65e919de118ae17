// Power-up of the sequencer from a seeded flop state, in the RTL or in the synthesized netlist.
`timescale 1ns / 1ps

module reset_tb;
  parameter int PERIOD = 300;         // refresh cycles, as in the product
  localparam int ASLEEP_CYCLES = 1500;
  localparam int AWAKE_CYCLES = 200;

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
  // pgood follows hdr_en after the header's start-up and falls soon after it.
  real pgood_ns = 70.0;

  always @(posedge hdr_en) begin
    #(pgood_ns);
    if (hdr_en === 1'b1) pgood = 1'b1;
  end

  always @(negedge hdr_en) begin
    #2;
    pgood = 1'b0;
  end

  // READY CHECK
  // From the first rising edge on, ready must never be high while pgood or hdr_en is low. Before
  // that edge no flop has been clocked.
  int cycle = 0, ready_violations = 0;
  bit first_edge = 1'b0;

  task automatic check_ready();
    if (first_edge && ready !== 1'b0 && !(pgood === 1'b1 && hdr_en === 1'b1)) begin
      if (ready_violations < 3)
        $display("ready %b with pgood %b and hdr_en %b at cycle %0d", ready, pgood, hdr_en, cycle);
      ready_violations++;
    end
  endtask

  always @(posedge clk) begin
    first_edge = 1'b1;
    cycle++;
    #1 check_ready();
    #9 check_ready();
    #10 check_ready();
  end

  always @(negedge clk)
    #1 check_ready();

  // TIMED PASSES IN A LONG SLEEP
  // A timed pass is a header turn-on while sleep_n is low. The turn-ons after the first must come
  // exactly one period apart, because the first can come from the power-up state.
  int header_rises = 0, last_rise = -1, last_gap = 0, period_misses = 0, full_passes = 0;
  bit [15:0] pass_rows = '0;
  bit in_pass = 1'b0, watching = 1'b0, header_before = 1'b1;

  always @(posedge clk) begin
    #10;
    if (watching && !sleep_n) begin
      if (hdr_en === 1'b1 && !header_before) begin
        in_pass = 1'b1;
        pass_rows = '0;
        header_rises++;
        if (header_rises > 2) begin
          last_gap = cycle - last_rise;
          if (last_gap != PERIOD) begin
            if (period_misses < 3) $display("timed passes %0d cycles apart at cycle %0d", last_gap, cycle);
            period_misses++;
          end
        end
        last_rise = cycle;
      end
      if (in_pass && act === 1'b1) pass_rows[row] = 1'b1;
      if (in_pass && hdr_en === 1'b0) begin
        in_pass = 1'b0;
        if (pass_rows == 16'hffff) full_passes++;
      end
    end
    header_before = (hdr_en === 1'b1);
  end

  // TRACE
  // Every output at every edge from the wake on, 5 ns after the edge, with the wake it follows.
  int wakes = 0, traced = 0;

  int phase = 0;

  always @(posedge clk) begin
    phase = wakes;
    #5;
    if (phase > 0) begin
      $display("trace %0d %0d row %b tog %b act %b wsel %b uread %b din_q %h hdr_en %b iso %b ready %b",
               phase, traced, row, tog, act, wsel, uread, din_q, hdr_en, iso, ready);
      traced++;
    end
  end

  // HOST
  task automatic cycles(int count);
    repeat (count) @(posedge clk);
    #2;
  endtask

  task automatic access(int row_index, bit write, bit read, logic [15:0] data);
    addr = row_index[3:0];
    din = data;
    we = write;
    re = read;
    cycles(1);
    we = 1'b0;
    re = 1'b0;
  endtask

  task automatic wait_ready();
    for (int wait_cycles = 0; ready !== 1'b1; wait_cycles++) begin
      if (wait_cycles == 20) $fatal(1, "no ready 20 cycles after the wake at cycle %0d", cycle);
      cycles(1);
    end
  endtask

  task automatic after_wake();
    // accesses, idle cycles for the pass, a gated sleep and a second wake
    wakes = 1;
    cycles(1);
    wait_ready();
    for (int index = 0; index < 16; index++)
      access(index, 1'b1, 1'b0, 16'h1000 * index[3:0] + 16'h0101);
    for (int index = 0; index < 16; index++)
      access(index, 1'b1, 1'b1, ~(16'h0101 << index[3:0]));
    cycles(20);
    sleep_n = 1'b0;
    cycles(40);
    sleep_n = 1'b1;
    wakes = 2;
    cycles(1);
    wait_ready();
    for (int index = 0; index < 16; index++)
      access(index, 1'b0, 1'b1, 16'h0000);
    cycles(24);
  endtask

  string scenario;

  initial begin
    if (!$value$plusargs("case=%s", scenario)) $fatal(1, "no +case=documented|asleep|awake");
    void'($value$plusargs("pgood_ns=%f", pgood_ns));
    #2;
    // the documented power-up: sleep_n low for two cycles, then high
    if (scenario == "documented") begin
      cycles(2);
      sleep_n = 1'b1;

    // sleep_n low from power-up: the timer must run and refresh
    end else if (scenario == "asleep") begin
      watching = 1'b1;
      cycles(ASLEEP_CYCLES);
      do begin
        while (hdr_en !== 1'b0) cycles(1);
        cycles(2);
      end while (hdr_en !== 1'b0);
      watching = 1'b0;
      sleep_n = 1'b1;

    // sleep_n high from power-up, then the documented wake
    end else if (scenario == "awake") begin
      sleep_n = 1'b1;
      cycles(AWAKE_CYCLES);
      sleep_n = 1'b0;
      cycles(2);
      sleep_n = 1'b1;
    end else begin
      $fatal(1, "unknown case %s", scenario);
    end

    after_wake();

    $display("ready_violations = %0d", ready_violations);
    if (scenario == "asleep") begin
      $display("timed_passes = %0d", header_rises);
      $display("full_timed_passes = %0d", full_passes);
      $display("period_misses = %0d", period_misses);
      $display("timed_pass_period = %0d", last_gap);
    end
    $finish;
  end
endmodule
