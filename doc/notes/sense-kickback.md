# StrongARM kickback on the floating bitline

The first column compared the read bitline directly against the shared vref. When the strobe turned the tail on, the tail node fell by about a volt and the input pair's gate capacitance pulled both inputs down. vref sits on 5 pF and barely moved, while the bitline (about 18 fF) dropped by more than 100 mV. The margin deck at tt, without mismatch, put the flip point for a stored 0 at 1.675 V against a bitline at 1.797 V, so only 75 mV was left of the nominal 200 mV before any offset.

We now sample vref onto a local node in each column through a small PMOS that opens with the strobe, and load that node with an NMOS gate capacitor (2 x 0.6 um). Both inputs then float and take a similar kick. The capacitor was sized in the margin deck: 2 x 0.8 um balanced the kick at tt, and 2 x 0.6 um lets the reference dip further than the bitline, which moves the flip point about 40 mV above the bitline and favours a 0, the read with the smaller signal. Without mismatch the margin deck now gives 230 mV at tt, 234 mV at ss_cold and 214 mV at ff_hot.
