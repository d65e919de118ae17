// Real-number model of the tapram analog core: read timing, storage droop and the gated rail.
`timescale 1ns / 1ps

module tapram_core_model (
  input  logic        clk,
  input  logic [3:0]  row,
  input  logic        tog,
  input  logic        act,
  input  logic        wsel,
  input  logic        uread,
  input  logic [15:0] din,
  input  logic        hdr_en,
  input  logic        iso,
  input  real         vref,   // V
  output logic [15:0] dout,
  output logic        pgood
);

  localparam int ROWS = 16;
  localparam int COLUMNS = 16;
  localparam real BOLTZMANN_EV = 8.617333e-5;  // eV/K
  localparam real KELVIN = 273.15;

  // PARAMETERS
  // Defaults are the model bench's fit at tt on the extracted array (doc/model.md). A file named
  // by +tapram_model=FILE overrides them, one "name value" pair a line, as that bench writes it.
  real vdd_v = 1.8;
  real temp_c = 25;

  // read path
  real t_wordline_ns = 2.349;            // clk 50 % to RWL 50 %
  real read_current_a = 4.478e-5;        // cell read current at read_level_v
  real read_level_v = 1.197;             // storage gate, written 1 plus its lift, of read_current_a
  real read_vt_v = 0.6585;               // storage level where the read current vanishes
  real read_exponent = 1.499;            // alpha of the alpha-power read current
  real read_knee_v = 0.2023;             // bitline level where the select device leaves saturation
  real bitline_capacitance_f = 2.587e-14;
  real replica_capacitance_f = 4.205e-14;
  real read_coupling = 0.08503;          // storage node rise over the read word line's swing
  real detector_trip_fraction = 0.4318;  // of vvdd, on the falling replica bitline
  real t_detector_ns = 0.2301;           // trip to strobe at the columns
  real t_sense_ns = 0.3622;              // strobe to q at sense_signal_v
  real sense_signal_v = 0.2;             // bitline against vref for t_sense_ns
  real sense_tau_ns = 0.006207;          // regeneration time constant of the latch
  real t_dout_ns = 0.461;                // q to dout through isolation cell, latch and buffer

  // write
  real write_drop_v = 0.7558;            // vdd less the written 1
  real write_pulse_ns = 12.8;            // clk fall to the end of the write

  // storage
  real storage_capacitance_f = 4.932e-15;
  real leak_reference_temp_c = 25;
  real leak_one_a = 5.171e-16;           // junction outflow, flat with level, at leak_reference_temp_c
  real leak_one_activation_ev = 0.9592;
  real leak_zero_a = 9.753e-14;          // write device inflow at 0 V and leak_reference_temp_c
  real leak_zero_activation_ev = 0.519;
  real leak_zero_ideality = 1.148;       // subthreshold slope factor of the write device

  // header
  real t_rail_ns = 6.59;                 // hdr_en 50 % to vvdd at 97 % of vdd
  real t_pgood_ns = 40.14;               // hdr_en 50 % to pgood 50 %
  real t_rail_off_ns = 2.0;              // hdr_en fall to pgood fall and vvdd gone

  // STATE
  real    level_written [ROWS][COLUMNS];  // V
  real    time_written [ROWS][COLUMNS];   // ns
  logic   bit_written [ROWS][COLUMNS];
  logic [15:0] q;                         // column SR latches
  real    vvdd;                           // V, updated on header events
  logic   rail_on;
  real    rwl_rise_ns;                    // last read word line rise, for the testbenches
  logic   read_act, read_wsel, read_bad;
  logic [3:0] read_row;
  event        strobe;
  logic [15:0] strobe_sensed;
  logic        strobe_user;
  real         strobe_signal_v [COLUMNS];       // bitline less vref at the strobe

  // PARAMETER FILE
  task automatic load_parameters(input string path);
    int fd, count, number;
    logic [8*64-1:0] line, word;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tapram_core_model: cannot open %0s", path);
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      count = $sscanf(line, "%s %f", word, value);
      if (count == 2) set_parameter($sformatf("%0s", word), value);
      else if (count > 0) $fatal(1, "tapram_core_model: %0s line %0d is not a name and a value", path, number);
    end
    $fclose(fd);
  endtask

  // Icarus compares a string in a case statement wrongly, so the names are matched in an if chain.
  task automatic set_parameter(input string name, input real value);
    if (name == "vdd_v") vdd_v = value;
    else if (name == "temp_c") temp_c = value;
    else if (name == "t_wordline_ns") t_wordline_ns = value;
    else if (name == "read_current_a") read_current_a = value;
    else if (name == "read_level_v") read_level_v = value;
    else if (name == "read_vt_v") read_vt_v = value;
    else if (name == "read_exponent") read_exponent = value;
    else if (name == "read_knee_v") read_knee_v = value;
    else if (name == "bitline_capacitance_f") bitline_capacitance_f = value;
    else if (name == "replica_capacitance_f") replica_capacitance_f = value;
    else if (name == "read_coupling") read_coupling = value;
    else if (name == "detector_trip_fraction") detector_trip_fraction = value;
    else if (name == "t_detector_ns") t_detector_ns = value;
    else if (name == "t_sense_ns") t_sense_ns = value;
    else if (name == "sense_signal_v") sense_signal_v = value;
    else if (name == "sense_tau_ns") sense_tau_ns = value;
    else if (name == "t_dout_ns") t_dout_ns = value;
    else if (name == "write_drop_v") write_drop_v = value;
    else if (name == "write_pulse_ns") write_pulse_ns = value;
    else if (name == "storage_capacitance_f") storage_capacitance_f = value;
    else if (name == "leak_reference_temp_c") leak_reference_temp_c = value;
    else if (name == "leak_one_a") leak_one_a = value;
    else if (name == "leak_one_activation_ev") leak_one_activation_ev = value;
    else if (name == "leak_zero_a") leak_zero_a = value;
    else if (name == "leak_zero_activation_ev") leak_zero_activation_ev = value;
    else if (name == "leak_zero_ideality") leak_zero_ideality = value;
    else if (name == "t_rail_ns") t_rail_ns = value;
    else if (name == "t_pgood_ns") t_pgood_ns = value;
    else if (name == "t_rail_off_ns") t_rail_off_ns = value;
    else $fatal(1, "tapram_core_model: unknown parameter %0s", name);
  endtask

  // EQUATIONS
  // Arrhenius leakage through leak_reference_temp_c
  function automatic real arrhenius(input real current_a, input real activation_ev);
    real t_kelvin, t_reference;
    t_kelvin = temp_c + KELVIN;
    t_reference = leak_reference_temp_c + KELVIN;
    return current_a * $exp(activation_ev / BOLTZMANN_EV * (1.0 / t_reference - 1.0 / t_kelvin));
  endfunction

  // Storage node: C dV/dt = I_zero exp(-V / s) - I_one, with s = ideality * kT/q. I_one is the
  // junction's outflow, flat with level, and I_zero the write device's subthreshold inflow from
  // the parked write bitline. With u = exp(V / s) the equation is linear in u:
  //   u(t) = a/b + (u0 - a/b) exp(-b t / s),  a = I_zero / C,  b = I_one / C
  function automatic real storage_level(input real written_v, input real held_ns);
    real held_s, slope_v, a, b, u0, u;
    held_s = held_ns * 1e-9;
    slope_v = leak_zero_ideality * BOLTZMANN_EV * (temp_c + KELVIN);
    a = arrhenius(leak_zero_a, leak_zero_activation_ev) / storage_capacitance_f;
    b = arrhenius(leak_one_a, leak_one_activation_ev) / storage_capacitance_f;
    u0 = $exp(written_v / slope_v);
    if (b * held_s < 1e-9 * slope_v) u = u0 + a * held_s / slope_v;
    else u = a / b + (u0 - a / b) * $exp(-b * held_s / slope_v);
    return (u > 1.0) ? slope_v * $ln(u) : 0.0;
  endfunction

  // Alpha-power read current of the storage and select stack. The rising read word line lifts the
  // storage node through the select device's overlap before the stack conducts.
  function automatic real read_current(input real level_v);
    real gate_v;
    gate_v = level_v + read_coupling * vvdd;
    if (gate_v <= read_vt_v) return 0.0;
    return read_current_a * $pow((gate_v - read_vt_v) / (read_level_v - read_vt_v), read_exponent);
  endfunction

  // Bitline discharge, C dV/dt = -I (1 - exp(-V / k)), with k the knee where the select device
  // leaves saturation. It integrates to t = C k / I [ln(exp(V0 / k) - 1) - ln(exp(V / k) - 1)].
  function automatic real discharge_log(input real level_v);
    return $ln($exp(level_v / read_knee_v) - 1.0);
  endfunction

  // replica bitline, precharged to vvdd, down to the detector's trip by its pair of fresh 1s
  function automatic real replica_time_ns();
    return replica_capacitance_f * read_knee_v / (2.0 * read_current(written_one_v()))
           * (discharge_log(vvdd) - discharge_log(detector_trip_fraction * vvdd)) * 1e9;
  endfunction

  function automatic real strobe_delay_ns();
    return replica_time_ns() + t_detector_ns;
  endfunction

  function automatic real bitline_at_strobe(input real level_v);
    real current_a, decay;
    current_a = read_current(level_v);
    decay = $exp(-current_a * replica_time_ns() * 1e-9 / (bitline_capacitance_f * read_knee_v));
    return read_knee_v * $ln(1.0 + ($exp(vvdd / read_knee_v) - 1.0) * decay);
  endfunction

  // regenerative latch: slower for a smaller input
  function automatic real sense_delay_ns(input real signal_v);
    real magnitude;
    magnitude = (signal_v < 0.0) ? -signal_v : signal_v;
    if (magnitude < 1e-4) magnitude = 1e-4;
    return t_sense_ns + sense_tau_ns * $ln(sense_signal_v / magnitude);
  endfunction

  function automatic real written_one_v();
    return vvdd - write_drop_v;
  endfunction

  function automatic real level_now(input int r, input int c);
    return storage_level(level_written[r][c], $realtime - time_written[r][c]);
  endfunction

  // POWER-UP
  initial begin : startup
    string path;
    if ($value$plusargs("tapram_model=%s", path)) load_parameters(path);
    for (int r = 0; r < ROWS; r++)
      for (int c = 0; c < COLUMNS; c++) begin
        level_written[r][c] = 0.0;
        time_written[r][c] = 0.0;
        bit_written[r][c] = 1'b0;
      end
    q = '0;
    dout = '0;
    pgood = 1'b0;
    vvdd = 0.0;
    rail_on = 1'b0;
    rwl_rise_ns = -1.0;
    read_act = 1'b0;
    read_wsel = 1'b0;
    read_bad = 1'b0;
    read_row = '0;
  end

  // HEADER
  // vvdd is taken as at vdd from t_rail_ns after hdr_en, and pgood follows t_pgood_ns after it.
  always @(hdr_en) begin
    if (hdr_en === 1'b1) begin
      fork
        begin
          #(t_rail_ns);
          if (hdr_en === 1'b1) begin
            rail_on = 1'b1;
            vvdd = vdd_v;
          end
        end
        begin
          #(t_pgood_ns);
          if (hdr_en === 1'b1) pgood = 1'b1;
        end
      join_none
    end else begin
      rail_on = 1'b0;
      fork
        begin
          #(t_rail_off_ns);
          if (hdr_en !== 1'b1) begin
            pgood = 1'b0;
            vvdd = 0.0;
          end
        end
      join_none
    end
  end

  // READ PHASE
  // A read while iso is high or vvdd is not up gives the inverse of the stored word, so that a
  // scoreboard sees it, and the write phase then leaves the row untouched.
  // The sequencer's flops change at the same edge, so the phase samples them 1 ps later.
  always @(posedge clk) begin : read_phase
    #0.001;
    read_act = (act === 1'b1);
    read_wsel = (wsel === 1'b1);
    read_row = row;
    read_bad = (iso !== 1'b0) || !rail_on || $isunknown(row);
    if (read_act)
      fork
        read_word(read_bad, read_row, uread === 1'b1);
      join_none
  end

  task automatic read_word(input logic bad, input logic [3:0] r, input logic user);
    real signal_v [COLUMNS];
    logic [15:0] sensed;
    #(t_wordline_ns - 0.001);
    rwl_rise_ns = $realtime;
    for (int c = 0; c < COLUMNS; c++) begin
      if (bad) begin
        sensed[c] = ~bit_written[r][c];
        signal_v[c] = sense_signal_v;
      end else begin
        signal_v[c] = bitline_at_strobe(level_now(r, c)) - vref;
        sensed[c] = (signal_v[c] < 0.0);
      end
    end
    #(strobe_delay_ns());
    strobe_sensed = sensed;
    strobe_user = user;
    for (int c = 0; c < COLUMNS; c++) strobe_signal_v[c] = signal_v[c];
    -> strobe;
  endtask

  // COLUMNS
  // One process a column, so that each bit settles after its own latch delay.

  for (genvar c = 0; c < COLUMNS; c++) begin : g_column
    always @(strobe) begin : settle
      logic value, user;
      value = strobe_sensed[c];
      user = strobe_user;
      #(sense_delay_ns(strobe_signal_v[c]));
      q[c] = value;
      if (user) begin
        #(t_dout_ns);
        dout[c] = value;
      end
    end
  end

  // WRITE PHASE
  always @(negedge clk) begin : write_phase
    logic [15:0] data;
    logic [3:0] r;
    if (read_act && !read_bad && iso === 1'b0 && rail_on) begin
      r = read_row;
      data = read_wsel ? din : q;
      #(write_pulse_ns);
      for (int c = 0; c < COLUMNS; c++) begin
        bit_written[r][c] = data[c];
        level_written[r][c] = data[c] ? written_one_v() : 0.0;
        time_written[r][c] = $realtime;
      end
    end
  end

endmodule
