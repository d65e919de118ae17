# Replica detector firing late

With a 0.84 um detector PMOS, the replica bitline had fallen to 0.63 V at tt (0.35 of vvdd) and 0.55 V at ss_cold when the detector output crossed vvdd/2 (timing_read deck). Its DC trip point is near vvdd/2, but the replica bitline falls at about 2.6 V/ns, and the weak PMOS took over 100 ps to lift the detector output, so the bitline ran on well below the intended threshold.

We doubled the PMOS to 1.68 um, which puts the DC trip at 0.53 of vvdd at tt and moves the firing point on a 2.6 V/ns ramp from 0.64 V to 0.73 V (detector scratch deck at tt; 0.83 V on a 0.9 V/ns ramp). A larger PMOS gains little more (0.77 V at 2.52 um) and loads the replica bitline. The strobe itself still lands about 0.2 ns after the detector, so rbl_rep is lower again at the strobe. That only deepens a data 1, because a data 0 stays near vvdd.
