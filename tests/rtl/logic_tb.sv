// Self-checking testbench of the sequencer driving the real-number macro model from a seeded host.
`timescale 1ns / 1ps

module logic_tb;
  parameter int PERIOD = 300;          // refresh cycles, as in the product
  parameter int EPISODES = 60;
  localparam int AGE_LIMIT = 340;      // cycles; 17 us at 20 MHz
  localparam real CYCLE_NS = 50.0;
  localparam real SAMPLE_NS = 40.0;    // dout is read this long after the edge of its access
  localparam real VREF_DROP = 0.2;     // V below vdd

  logic clk = 1'b0;
  logic sleep_n = 1'b0;
  logic [3:0] addr = '0;
  logic [15:0] din = '0;
  logic we = 1'b0, re = 1'b0;
  real vref;
  logic [15:0] dout;
  logic ready;

  tapram_macro_model #(.REFRESH_CYCLES(PERIOD)) dut (.*);

  initial vref = dut.core.vdd_v - VREF_DROP;

  always #25 clk = ~clk;

  // SCOREBOARD
  logic [15:0] memory [16];
  bit written [16];
  int cycle = 0, failures = 0, reads_checked = 0, read_misses = 0, age_misses = 0;
  int hold_misses = 0, hold_checks = 0, ready_misses = 0, host_misses = 0, worst_age = 0;

  task automatic miss(input string what);
    failures++;
    if (failures <= 10) $display("miss at cycle %0d: %0s", cycle, what);
  endtask

  always @(posedge clk) cycle++;

  // Every read that an edge samples, against the plain memory. A swap reads the old word.
  task automatic check_read(input logic [3:0] row_read, input logic [15:0] expected);
    #(SAMPLE_NS);
    reads_checked++;
    if (dout !== expected) begin
      read_misses++;
      miss($sformatf("row %0d read %h, expected %h", row_read, dout, expected));
    end
  endtask

  // The arguments are taken at the edge, before a swap writes its new word.
  task automatic schedule_read(input logic [3:0] row_read, input logic [15:0] expected);
    fork
      check_read(row_read, expected);
    join_none
  endtask

  always @(posedge clk) begin
    if ((re === 1'b1 || we === 1'b1) && ready !== 1'b1) begin
      host_misses++;
      miss("the host accessed without ready");
    end
    if (re === 1'b1 && written[addr]) schedule_read(addr, memory[addr]);
    if (we === 1'b1) begin
      memory[addr] = din;
      written[addr] = 1'b1;
    end
  end

  // Row ages, from the model's own write times, for rows that hold data
  int age;

  always @(posedge clk) begin
    #1;
    for (int r = 0; r < 16; r++)
      if (written[r]) begin
        age = int'(($realtime - dut.core.time_written[r][0]) / CYCLE_NS);
        if (age > worst_age) worst_age = age;
        if (age == AGE_LIMIT + 1) begin
          age_misses++;
          miss($sformatf("row %0d is %0d cycles old", r, age));
        end
      end
  end

  // ready never high while the rail is down or the header is off
  always @(posedge clk) begin
    #1;
    if (cycle > 1 && ready !== 1'b0 && !(dut.pgood === 1'b1 && dut.hdr_en === 1'b1)) begin
      ready_misses++;
      miss($sformatf("ready %b with pgood %b and hdr_en %b", ready, dut.pgood, dut.hdr_en));
    end
  end

  // HOST
  integer seed = 1;
  int channel = 0, wakes = 0, wake_cycle = 0, sleeps_in_pass = 0;
  logic [15:0] held;                   // old word of the swap that went with sleep_n low
  bit holding = 1'b0;

  function automatic int pick(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  task automatic cycles(input int count);
    repeat (count) begin
      @(posedge clk);
      #2;
      if (holding) begin
        fork
          begin
            #(SAMPLE_NS - 2.0);
            hold_checks++;
            if (dout !== held) begin
              hold_misses++;
              miss($sformatf("dout %h after the wake, held word %h", dout, held));
            end
          end
        join_none
      end
    end
  endtask

  task automatic access(input bit write, input bit read);
    addr = channel[3:0];
    din = $random(seed);
    we = write;
    re = read;
    if (read) holding = 1'b0;
    channel = (channel + 1) % 16;
    cycles(1);
    we = 1'b0;
    re = 1'b0;
  endtask

  task automatic wait_ready();
    for (int waited = 0; ready !== 1'b1; waited++) begin
      if (waited == 20) begin
        miss("no ready 20 cycles after a wake");
        return;
      end
      cycles(1);
    end
  endtask

  task automatic wake();
    sleep_n = 1'b1;
    wakes++;
    wake_cycle = cycle + 1;
  endtask

  // The access sampled with sleep_n low is a swap, whose old word dout must hold through the sleep.
  task automatic sleep_with_swap();
    bit known;
    logic [15:0] old_word;
    known = written[channel];
    old_word = memory[channel];
    sleep_n = 1'b0;
    access(1'b1, 1'b1);
    held = old_word;
    holding = known;
  endtask

  // One awake stretch: a mix of reads, writes, swaps and idle cycles on the channels in turn
  task automatic awake(input int length, input int idle_percent);
    wait_ready();
    for (int index = 0; index < length; index++) begin
      if (pick(1, 100) <= idle_percent) cycles(1);
      else
        case (pick(0, 2))
          0: access(1'b0, 1'b1);
          1: access(1'b1, 1'b0);
          default: access(1'b1, 1'b1);
        endcase
    end
  endtask

  // A sleep of a random length, or one that ends a set number of cycles into a timed pass
  task automatic sleep(input int kind);
    int length;
    sleep_with_swap();
    case (kind)
      0: length = pick(1, 20);
      1: length = pick(20, PERIOD - 1);
      2: length = pick(PERIOD, 3 * PERIOD);
      default: begin
        length = PERIOD * pick(1, 3) + pick(0, 24) - (cycle - wake_cycle);
        if (length < 1) length = pick(1, 20);
      end
    endcase
    cycles(length - 1);
    wake();
  endtask

  // Wakes of one to three cycles with no access, each abandoning the entry pass of the sleep before
  task automatic short_wakes(input int count);
    for (int index = 0; index < count; index++) begin
      sleep_n = 1'b0;
      cycles(pick(6, 14));
      wake();
      cycles(pick(1, 3));
    end
    wait_ready();
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));

    // documented power-up: sleep_n low for two cycles, then high
    #2;
    cycles(2);
    wake();
    wait_ready();
    for (int r = 0; r < 16; r++) access(1'b1, 1'b0);

    for (int episode = 0; episode < EPISODES; episode++) begin
      case (pick(0, 5))
        0: awake(pick(1, 40), 0);
        1: awake(pick(20, 400), pick(50, 98));
        2: awake(pick(1, 16), pick(0, 50));
        3: short_wakes(pick(20, 50));
        default: awake(pick(4, 60), pick(0, 90));
      endcase
      sleep(pick(0, 3));
      if (pick(0, 3) == 0) begin
        // a one-cycle wake straight into the next sleep, as a host changing its mind
        cycles(1);
        sleep_n = 1'b0;
        cycles(pick(1, 8));
        wake();
      end
      wait_ready();
    end
    awake(64, 0);
    cycles(4);

    $display("cycles = %0d", cycle);
    $display("wakes = %0d", wakes);
    $display("reads_checked = %0d", reads_checked);
    $display("hold_checks = %0d", hold_checks);
    $display("worst_age_cycles = %0d", worst_age);
    $display("read_misses = %0d", read_misses);
    $display("hold_misses = %0d", hold_misses);
    $display("age_misses = %0d", age_misses);
    $display("ready_misses = %0d", ready_misses);
    $display("host_misses = %0d", host_misses);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
