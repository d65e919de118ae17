# Model read access short at ss_cold

The first fit of the model took the cell's read current at its written level, from a DC sweep with the bitline at three quarters of vdd, and discharged the replica bitline at that constant current. Against the model bench's own transistor read (extracted core) it gave 1.534 ns against 1.600 ns at tt, but 2.870 ns against 3.476 ns at ss_cold, 17.4 % short.

## Cause

On transistors the replica bitline took 1.67 ns from the read word line to the detector at ss_cold, and the model 1.20 ns. Two things were missing.

- The rising read word line lifts the storage node through the select device's overlap: 0.15 V at tt in the read path deck (1.05 to 1.20 V), 0.11 V at ss_cold in the cell deck. The lift raises the current, and without it the replica of the first fit was slow at tt, where another error hid it.
- The replica bitline falls to 0.42 of vvdd, where the select device leaves saturation and the current drops.

## Fix

The cell deck now measures the lift on a floating storage node at the written level (`read_coupling`), sweeps the bitline at the lifted level to fit the knee of I(V_bl) = I_sat (1 - exp(-V_bl / V_knee)) (0.13 V at ss_cold, 0.20 V at tt, 0.29 V at ff_hot), and takes the read current with the bitline at vdd. The model integrates the discharge in closed form. The errors are now 4.0 % at tt, 11.5 % at ss_cold and 3.8 % at ff_hot, still all short of the transistors, and most at ss_cold (doc/model.md, limits).
