* TOLERANCES OF THE WHOLE-MACRO DECKS (access, wake, pattern, active_power, sleep_power)
* reltol 3e-3, a 0.1 mV node and 0.1 nA current tolerance and device bypass. On the access deck at
* tt (extracted core) they take the transient iterations from 23,757 to 14,841 and move read access
* from 1.577 to 1.600 ns (design note "Whole-macro decks far over their CPU budget", fourth cut).
* Looser settings moved read access by 10 % or more and were not taken.
.options reltol=3e-3 bypass=1 vntol=1e-4 abstol=1e-10
