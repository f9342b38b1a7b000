# Comparator: 0.2 mV decisions below the simulator's resolution

In the scratch comparator deck (`cmp_tt.sp`: clockgen PH2, STBEN high, inputs at VCMO through 1 kOhm and 1 pF, differences of +-0.2 mV and +-20 mV), every +-0.2 mV strobe decided with the wrong sign at tt, while the +-20 mV strobes were right. With stiff inputs the result did not change, and a finer time step moved the winner of the same strobe from one side to the other.

The cause was the simulator, not the circuit. With reltol = 1e-4 the voltage tolerance on nodes near 1.8 V is about 180 uV, as large as the input. With reltol = 1e-6 and vntol = 1 nV, every strobe decides correctly at tt, ss_hot, ss_cold and ff_cold.

Note that the whole-channel decks run at reltol = 1e-3. There a residue of a few millivolts or less at the comparator is not resolved reliably, and a decision on it is as good as random.
