# Whole channel at tt and +10 mT: a first bit 6.4 mV off

The `channel` run at tt and +10 mT in CI (schematic, commit 18b84c9) read -1.66% of full scale and missed `conversion_typical`. Its first bit after the integrator's reset moved the residue by -28.0 mV where the other eleven bits with d = 1 moved by -21.5 mV, and bits 5 and 6 both took d = 0 although the residue before bit 6 was +56.7 mV. Count plus residue follows the integrator, so the first bit's 6.4 mV (about 0.9% of full scale) goes straight into the figure. None of the other five whole-channel runs that finished in the same CI run shows more than 0.4 mV on its first bit, and earlier runs of the same circuits at tt and +10 mT with other solver settings read -0.55 to -0.77%.

A decision against a 57 mV residue is not a circuit event, so both look like the comparator latch swaps and solver errors of the notes on the whole-channel time step and the one-decision offset window. The cause is not found yet and nothing is changed. The row stands in `signoff/pending`.

In the run on commit da4779e the swap shows as a D edge at 11.505 us, when φ2 falls, and that edge is also the run's least edge margin (9.23 ns). The same bench on commit 2845d2c, where only the clock generator's hold-off gate changed, read -0.568% with DAC step 42.587 mV and no swap, and every D edge sat 9.95 ns from the phases (schematic, tt, +10 mT). Whether a run swaps follows its time steps, so one run of the row can still miss in the same way.
