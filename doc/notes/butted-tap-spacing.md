# Butted tap too close to the storage gate

The first drawn cell butted its substrate tap directly on the storage device's source, with the tap 0.29 um long and its junction 0.265 um from the storage gate. Both Magic and the kit's KLayout deck refused it in every cell (first `signoff run signoff/tapram_array.toml --only drc`):

- poly.6: a butted p tap must be at least 0.3 um from an n gate.
- licon.2: the tap contact and the source contact were 0.10 um apart, under 0.17 um.
- Magic also reported diff/tap.3 ("nFET cannot abut P-diffusion") at the storage gate, which went away with the same fix.

We moved the junction to 0.3 um from the gate and lengthened the tap to 0.325 um, so the two contacts are 0.17 um apart and the source contact keeps 0.075 um of n diffusion to the junction. The read stack grew by 0.07 um and still fits the 2.2 um pitch. The storage device's source area went from 0.223 to 0.252 um², which spice/array.spice carries.
