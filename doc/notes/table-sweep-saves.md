# Device tables flat over vgs

The first sweep of the device tables (tapram/tables.py, tt) wrote one value of id, gm, gds, cgg and vth for every point of the vgs sweep. ngspice records a device parameter such as `@m...[gm]` over a DC sweep only when it is saved before the analysis. Without the `save`, wrdata prints the value of the last point for the whole vector. The sweep now saves every such vector first, and it fails when the drain current at the top of the vgs axis is not at least 100 times the current at vgs = 0.
