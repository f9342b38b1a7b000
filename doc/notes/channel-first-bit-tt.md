# Whole channel at tt and +10 mT: a first bit 6.4 mV off

The `channel` run at tt and +10 mT in CI (schematic, commit 18b84c9) read -1.66% of full scale and missed `conversion_typical`. Its first bit after the integrator's reset moved the residue by -28.0 mV where the other eleven bits with d = 1 moved by -21.5 mV, and bits 5 and 6 both took d = 0 although the residue before bit 6 was +56.7 mV. Count plus residue follows the integrator, so the first bit's 6.4 mV (about 0.9% of full scale) goes straight into the figure. None of the other five whole-channel runs that finished in the same CI run shows more than 0.4 mV on its first bit, and earlier runs of the same circuits at tt and +10 mT with other solver settings read -0.55 to -0.77%.

A decision against a 57 mV residue is not a circuit event, so both look like the comparator latch swaps and solver errors of the notes on the whole-channel time step and the one-decision offset window.

## Cause

The first bit's extra move is what one wrong first clock gives. Without mismatch the integrator leaves reset at exactly zero, so the comparator's first decision is set by round-off. In the mismatch-free offset runs (commit da4779e, tt) the first clock of a bit moves the residue by +3.37 mV with d = 1 and by -4.10 mV with d = 0, because the reference's chopped plate-offset term is large in that clock. A bit whose first clock integrated with D = 0 and whose other seven integrated with D = 1 therefore moves 7.5 mV further down than a clean d = 1 bit, against the 6.5 mV seen here. The integrator latches D at the end of PH2 and the controller captures it at the next rise of PH1, about 10 ns later, so a comparator that decided 0 at the strobe and swapped to 1 after the integrator's window gives exactly this record while the measurement and COUNT both read 1.

The same deck with the same settings, run again outside CI (`channel` at tt and +10 mT, the generated deck of da4779e, KLU with pivrel 0.1, xtrtol 3, stopped at 20.2 us, 148 CPU-seconds) decided 0 at the first strobe and moved +63.6 mV in the first bit, as a clean d = 0 bit should. Other settings decided 1 and moved -21.2 mV (reltol 1e-4, 10 ns step limit) or decided 0 and moved +63.7 mV (KLU without pivrel). The same truncated deck with only `xtrtol` changed from 3 to 1 decided 1 at the first strobe and moved -21.2 mV in the first bit, again a clean bit, and took 237 CPU-seconds against 148 (1.6 times). The first decision and the swap both follow the solver's path, so the figure is numerical. The decision against +56.7 mV in bits 5 and 6 is the latch swap of the one-decision offset note.

The StrongARM core stays regenerated through the whole of PH2, and the integrator's chopper swap throws its inputs by nearly the full residue in the last 4 ns of it, which is where both swaps have been seen. A comparator that returns its core to reset once the SR latch has taken the decision removes that exposure. It is tried in the note on the comparator's self-timed strobe.

## Present figure

With the integrator's chopper reorder (commit 5f0029e) the same row reads -0.133% (`signoff sim signoff/ranzo.toml channel --corner tt --at bfield_mt=10`, schematic, 16.4 CPU-minutes). Its first decision, again from a residue of exactly zero, was 1, its first bit moved -21.2 mV, and every later decision has the sign of the residue before it. Whether a swap would still land in a later run depends on the solver's path, so only the comparator change removes the cause.

In a run of the same bench on commit da4779e the swap shows as a D edge at 11.505 us, when φ2 falls, and that edge is also the run's least edge margin (9.23 ns). The same bench on commit 2845d2c, where only the clock generator's hold-off gate changed, read -0.568% with DAC step 42.587 mV and no swap, and every D edge sat 9.95 ns from the phases (schematic, tt, +10 mT). Whether a run swaps follows its time steps, so one run of the row can still miss in the same way.
