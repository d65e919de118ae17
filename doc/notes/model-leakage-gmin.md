# Cell leakage hidden by gmin

The first leakage sweep of the model bench's cell deck (`signoff sim signoff/tapram.toml model --corner tt`, extracted cell 7,0 under sleep bias) gave a current into the storage node of almost exactly -1e-12 A a volt at every level from 0.05 to 1.8 V. That is ngspice's default gmin of 1e-12 S, which it places across every junction of the BSIM4 devices, here the storage node's side of the write device.

## Fix

The leakage sweeps now run after `option gmin=1e-18`. The same sweep then gave an outflow that is flat with level, as a reverse-biased junction gives, of 0.017 fA at 0 C, 0.50 fA at 25 C and 70 fA at 70 C (tt), and an inflow into a stored 0 of 15 fA, 96 fA and 1.4 pA at 0 V. The three outflows lie on one Arrhenius line within 3 % (0.96 eV). Setting abstol down to 1e-22 moved none of them.

## Note for the other decks

The retention bench keeps the default gmin, so on transistors a stored 1 at 1 V also loses about 1 pA through gmin, more than its junction at ff_hot. That is about 0.2 mV a microsecond on 4.9 fF, so it does not bear on the 55 us that the bench reaches, but it makes that bench's droop of a 1 a numerical figure rather than the cell's own.
