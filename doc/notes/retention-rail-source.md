# Retention bench stops on the extracted core

With the core extracted, the retention deck stopped 31 ps into its transient at ff_hot and 1.62 V, in both samples of `signoff sim signoff/tapram.toml retention --corner ff_hot --samples 2 --at vdd=1.62`: "Timestep too small ... trouble with node vrail#branch". The same run file with the schematic array in place of the extraction ran on.

The deck ties vvdd to vdd through a 0 V source (`vrail vvdd vdd 0`). The extraction puts linear capacitors between vvdd, vdd and vss (5.8 fF from vdd to vvdd alone), and these close loops of capacitors and voltage sources that ngspice's step control does not get through. Taking out the one capacitor from vdd to vvdd did not help, because vvdd also couples to vss and to the bitlines.

With a 1 mohm resistor in place of the source (`rrail vvdd vdd 1m`), the same run file of sample 1 ran to its end: t_retention_us = 60, the stored 1 from 0.960 to 0.949 V and the stored 0 from -0.119 to 0.028 V over 0.9 to 60 us, in 606 s of CPU (294 s on the schematic at tt). The deck belongs to the benches, so the change is left to them.
