# Real-number model of the core

`tapram_core_model` (rtl/tapram_core_model.sv) stands in for the analog core `tapram_core` with the same pins, and `tapram_macro_model` (rtl/tapram_macro_model.sv) puts the unchanged sequencer RTL around it, with pgood fed back, behind the macro's pins. vref is a `real` input port in volts, which Icarus handles directly. The model is event driven. It keeps one written level and write time for each cell and works out a cell's storage level from its equation whenever a read needs it, so a sleep of seconds costs nothing.

Every parameter has its tt value as its default, so the model runs on its own. The model bench writes a file of `name value` lines, and `+tapram_model=FILE` on the vvp command line loads it at time 0. An unknown name stops the run.

## Read

A read starts at the rising clock edge when act is high, the rail is up and iso is low. The read word line rises `t_wordline_ns` after the edge. From then on, every number below is taken on vvdd.

The read current of the storage and select stack follows an alpha-power law in the storage device's gate voltage. The rising read word line lifts the storage node through the select device's overlap, so the gate sees the stored level plus `read_coupling * vvdd`:

    I(V) = read_current_a * ((V + read_coupling * vvdd - read_vt_v) / (read_level_v - read_vt_v)) ^ read_exponent

A bitline falls as C dV/dt = -I (1 - exp(-V / read_knee_v)), which gives the select device's fall out of saturation near the bottom of the swing. It integrates to

    t = C * read_knee_v / I * [L(V0) - L(V)],  L(V) = ln(exp(V / read_knee_v) - 1)

The replica pair (two fresh 1s, written at vvdd - `write_drop_v`) discharges `replica_capacitance_f` from vvdd to `detector_trip_fraction * vvdd`, and the strobe reaches the columns `t_detector_ns` later. Each data bitline is then at the level that the same equation gives after the replica's time, and a column reads 1 when that level is below vref. The latch resolves after

    t_sense = t_sense_ns + sense_tau_ns * ln(sense_signal_v / |V_bl - vref|)

and dout follows q by `t_dout_ns` when uread is high. The access time that the model bench compares is the last dout change less the read word line's rise, so `t_wordline_ns` does not enter it.

## Write

The write phase acts at the falling clock edge of an access that read. wsel high writes din, and wsel low writes back the sensed word, so every access refreshes its row. The cells take their new level `write_pulse_ns` after the falling edge: vvdd - `write_drop_v` for a 1 and 0 V for a 0.

## Storage droop

One equation covers both levels. A stored 1 loses the junction's outflow, which is flat with level, and a stored 0 gains the write device's subthreshold current from the write bitline parked at vdd:

    C dV/dt = I_zero * exp(-V / s) - I_one,  s = leak_zero_ideality * kT/q

With u = exp(V / s) the equation is linear in u, and

    u(t) = a/b + (u0 - a/b) * exp(-b t / s),  a = I_zero / C,  b = I_one / C

A 1 falls almost linearly, and a 0 rises logarithmically to the level where the two currents balance (about 0.1 V at 70 C). Both currents follow an Arrhenius law through `leak_reference_temp_c`:

    I(T) = I_ref * exp(Ea / k * (1 / T_ref - 1 / T))

A read whose bitline falls the wrong side of vref returns the wrong bit and writes it back, so retention follows from the droop without a threshold parameter. The retention testbench (bench/model/retention_tb.sv) writes a word of 1s and 0s with vdd_v set to 1.62 V, gates the periphery, holds, wakes and reads, and bisects the hold on a log scale to 0.1 %.

## Rail

vvdd is taken as up `t_rail_ns` after hdr_en rises, and pgood rises `t_pgood_ns` after hdr_en. When hdr_en falls the model takes the rail as down at once and drops pgood `t_rail_off_ns` later. An access while iso is high or the rail is down returns the inverse of the stored word on dout, so a scoreboard sees it, and leaves the row untouched.

## Parameters

The model bench (`command = "python3 -m tapram.benches.model"`) fits every parameter at its corner from three decks of its own, all on the extracted array.

| Parameter | Unit | Set by |
|---|---|---|
| t_wordline_ns | ns | read path deck: clk 50 % to read word line 50 % |
| detector_trip_fraction | of vvdd | read path deck: replica bitline when the detector output crosses half of vvdd |
| t_detector_ns | ns | read path deck: detector output to sa_en, both at half of vvdd |
| t_sense_ns, sense_tau_ns, sense_signal_v | ns, ns, V | read path deck: least-squares fit of sa_en to q against the bitline signal at the strobe, 32 bits |
| t_dout_ns | ns | read path deck: q to dout, mean of 32 bits |
| write_drop_v | V | read path deck: vdd less the storage node of cell 7,0 after its write |
| write_pulse_ns | ns | read path deck: clk fall to write word line 7 fall |
| t_rail_ns, t_pgood_ns | ns | read path deck: hdr_en 50 % at the power-up wake to vvdd at 97 % of vdd, and to pgood 50 % |
| read_current_a, read_level_v, read_vt_v, read_exponent | A, V, V, 1 | cell deck: storage node swept with the bitline at vdd, fitted above 2 % of the largest current |
| read_knee_v | V | cell deck: bitline swept with the storage node at its written and lifted level |
| read_coupling | of vdd | cell deck: rise of a floating storage node at the written level under a 100 ps read word line |
| storage_capacitance_f | F | cell deck: charge over swing of a ramp on the storage node from 35 % to 70 % of vdd |
| leak_one_a, leak_one_activation_ev | A, eV | cell deck: outflow at the written level at 0, 25 and 70 C, under sleep bias, Arrhenius fit |
| leak_zero_a, leak_zero_activation_ev, leak_zero_ideality | A, eV, 1 | cell deck: inflow over the lowest 0.1 V of the same sweeps, exponential and Arrhenius fits |
| bitline_capacitance_f, replica_capacitance_f | F | loads deck: charge over swing of ramps on bitline 0 and the replica bitline |
| t_rail_off_ns | ns | not fitted, 2 ns |

The read path deck is the access deck's circuit with the sequencer in Icarus, cut to a power-up, writes of row 7 and row 15 and reads of row 7, row 15 and row 7. The last two reads flip every dout bit, and the worst of them is the transistor reference. The cell deck copies cell 7,0 out of the extracted array with its three devices and every capacitor on its storage node, with the storage node brought out as a port. The loads deck is the array with one column and the timing block, as in layout/bitline_load.sp.

The leakage sweeps set gmin to 1e-18 S. ngspice puts its default 1e-12 S across every junction, about 1.2 pA at a stored 1, which is more than the cell's own outflow below about 70 C (0.5 fA at 25 C, 70 fA at 70 C, tt).

## Results

From the clean-clone CI run of commit 485235f (bench model, extracted array). The transistor figure is the bench's own read path deck. Retention is the model's, with both levels written at 1.62 V.

| Corner | Transistors | Model | Error | Model retention | Storage capacitance | Model wake |
|---|---|---|---|---|---|---|
| tt | 1.600 ns | 1.535 ns | 4.0 % | 1.9 s | 4.93 fF | 151.9 ns |
| ss_cold | 3.476 ns | 3.075 ns | 11.5 % | 45 s | 4.66 fF | 204.2 ns |
| ff_hot | 1.065 ns | 1.024 ns | 3.8 % | 18.8 ms | 5.07 fF | 151.0 ns |
| sf_cold | 2.250 ns | 1.999 ns | 11.1 % | 78 s | 4.83 fF | 153.0 ns |
| fs_hot | 2.452 ns | 2.342 ns | 4.5 % | 12.0 ms | 4.70 fF | 203.2 ns |

At tt the bench's transistor read gives 1.600 ns, against 1.605 ns from the access bench on the whole macro in the same run. The two decks differ in the cycles before the reads (three idle cycles after the power-up wake instead of six, and no fourth read). The model's wake is within 0.21 ns of the wake bench on transistors at every corner of the same run, with the same sequencer RTL.

Retention is lowest at fs_hot, not at ff_hot where the specification places its row. A stored 1 fails first at both, and it loses the same junction current at both (the fitted outflow does not move with the process corner), but the slow NMOS of fs_hot writes a lower 1 and needs a higher level to pull the bitline under vref by the strobe.

The planted fault `storage_gate_short` draws the storage gate at the minimum length in the layout and the schematic. The model bench must then find the storage capacitance under the 3 fF of row model_storage at ss_cold. In the same CI run it found 1.82 fF, and the fault was caught.

## Records

`make model-records` runs the model bench at tt and then the fitted model in Icarus (tapram/model_records.py). It writes build/model/droop_0C.csv, droop_25C.csv and droop_70C.csv (time_us, v_one, v_zero: the storage node of a 1 and a 0 written at 1.62 V, every 10 us to 5 ms), build/model/retention_vs_temp.csv (temp_c, retention_us, every 5 C from 0 to 70 C) and build/model/sleep_wake.log (a 200 us sleep with its timed passes, a wake and all 16 rows read back).

## Limits

- The model is always short of the transistors, most at ss_cold. The replica pair's discharge is taken from DC currents, and the bitline starts at vvdd, while on transistors the precharged line starts about 40 mV higher and the detector fires on a moving input.
- The sense delay is fitted on the 1s and 0s of two reads, so it covers two clusters of bitline signal. Smaller signals, as a weak 1 near the end of its retention gives, are extrapolated.
- The parameters of a corner hold at that corner's supply. The retention figure writes at 1.62 V with the write drop and read parameters of the corner's own supply.
- Leakage is fitted under sleep bias only (write bitline at vdd, read lines low). Leakage during active cycles, and mismatch, are not modelled.
- Data retention takes no account of disturbance by neighbouring writes or reads.
- The wake figure depends on the sequencer RTL that is compiled with the model.
