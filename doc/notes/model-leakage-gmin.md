# Cell leakage hidden by gmin

The first leakage sweep of the model bench's cell deck (`signoff sim signoff/tapram.toml model --corner tt`, extracted cell 7,0 under sleep bias) gave a current into the storage node of almost exactly -1e-12 A a volt at every level from 0.05 to 1.8 V. That is ngspice's default gmin of 1e-12 S, which it places across every junction of the BSIM4 devices, here the storage node's side of the write device.

## Fix

The leakage sweeps now run after `option gmin=1e-18`. The same sweep then gave an outflow that is flat with level, as a reverse-biased junction gives, of 0.017 fA at 0 C, 0.50 fA at 25 C and 70 fA at 70 C (tt), and an inflow into a stored 0 of 15 fA, 96 fA and 1.4 pA at 0 V. The three outflows lie on one Arrhenius line within 3 % (0.96 eV). Setting abstol down to 1e-22 moved none of them.

## Retention bench

The retention bench kept the default gmin at first, so on transistors a stored 1 at 1 V also lost about 1 pA through gmin, more than its junction at ff_hot. In the CI run of commit 0682999 the 1 of sample 1 fell from 0.961 V to 0.953 V over the holds (ff_hot, 1.62 V writes), about what 1 pA takes from 4.9 fF in 54 us. The deck now sets gmin to 1e-18 S as well. The same sample then ends at 0.964 V for the 1 and 10.4 mV for the 0 (8.2 mV before), and its row figure is unchanged at 55 us, the end of the bench (`signoff sim signoff/tapram.toml retention --samples 2`, extracted core, 9,523 iterations against 8,994).
