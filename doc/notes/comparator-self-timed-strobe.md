# Comparator: core held regenerated through the integrator's chopper swap (mend 3)

The comparator's StrongARM core stayed strobed for the whole of PH2, about 490 ns, although it decides in 1 to 3 ns. Its inputs are the integrator outputs, and in the last 4 ns of PH2 the integrator's output chopper throws each of them by nearly the full residue. Every decision swap we have seen falls there or at the strobe's end: sample 8 of the first 12-sample offset run (19.504 us, 1 ns before PH2 fell, xtrtol 3), bits 5 and 6 of the CI `channel` run at tt and +10 mT, and the first bit of that run, where the integrator used D = 0 for one clock and the controller read 1 (see the note on the tt first bit). The swaps follow the solver's path, but they need a regenerated core whose inputs jump.

The strobe now also ends as soon as either decision buffer goes high. A node `armed`, set high while PH2 is low and pulled low by `set_p` or `set_n`, gates the strobe NAND, with a weak keeper between. The core is back in reset with the decision in the SR latch a few ns after the strobe, long before the integrator's latch window, and D never moves again until the next strobe. The integrator's window and the controller's capture at the next rise of PH1 therefore read the same D.

A scratch copy of the generated `channel` deck at tt and +10 mT (mismatch off, xtrtol 3, KLU with pivrel 0.1, stopped at 20.2 us, commit 5f0029e with this comparator, 169 CPU-seconds) shows the strobe high for 1.6 ns at the first strobe, where the residue is exactly zero, and for 0.8 ns at the second. D settled 1.5 ns and 0.9 ns after the strobe rose, and the first bit (d = 1) moved the residue by -21.2 mV, the same as the later d = 1 bits of a clean run.

| Run (schematic) | Before | After (b390598) |
|---|---|---|
| `channel` tt, +10 mT | -1.66% (CI run of 18b84c9); -0.133% (5f0029e, `signoff sim`, 16.4 CPU-minutes) | A3CH |
| `offset` 12 samples at tt, mean plus 3 sigma | 407.8 uT (5f0029e) | A3OFF |

A3VERDICT
