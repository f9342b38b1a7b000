# Comparator: core held regenerated through the integrator's chopper swap (mend 3, not kept)

The comparator's StrongARM core stayed strobed for the whole of PH2, about 490 ns, although it decides in 1 to 3 ns. Its inputs are the integrator outputs, and in the last 4 ns of PH2 the integrator's output chopper throws each of them by nearly the full residue. Every decision swap we have seen falls there or at the strobe's end: sample 8 of the first 12-sample offset run (19.504 us, 1 ns before PH2 fell, xtrtol 3), bits 5 and 6 of the CI `channel` run at tt and +10 mT, and the first bit of that run, where the integrator used D = 0 for one clock and the controller read 1 (see the note on the tt first bit). The swaps follow the solver's path, but they need a regenerated core whose inputs jump.

Commit b390598 ended the strobe as soon as either decision buffer goes high. A node `armed`, set high while PH2 is low and pulled low by `set_p` or `set_n`, gates the strobe NAND, with a weak keeper between. The core is then back in reset with the decision in the SR latch a few ns after the strobe, long before the integrator's latch window, and D cannot move again until the next strobe. The integrator's window and the controller's capture at the next rise of PH1 therefore read the same D.

A scratch copy of the generated `channel` deck at tt and +10 mT (mismatch off, xtrtol 3, KLU with pivrel 0.1, stopped at 20.2 us, commit 5f0029e with this comparator, 169 CPU-seconds) shows the strobe high for 1.6 ns at the first strobe, where the residue is exactly zero, and for 0.8 ns at the second. D settled 1.5 ns and 0.9 ns after the strobe rose, and the first bit (d = 1) moved the residue by -21.2 mV, the same as the later d = 1 bits of a clean run.

The 12-sample run on b390598 (`signoff sim signoff/ranzo.toml offset --corner tt -j 2`, schematic) was stopped after four samples, because the machine was loaded and it could not finish in the time left. The comparator's extra devices come after the integrator and `ota_int` in the netlist, so these four samples keep the draws of mend 1's run, and the table compares them one by one.

| Sample | Mend 1 (5f0029e) | Mend 3 (b390598) |
|---|---|---|
| 1 | 231.0 uT, decisions 1, 0 | 230.4 uT, decisions 1, 0 |
| 2 | 76.1 uT, decisions 1, 0 | -9.0 uT, decisions 0, 1 |
| 3 | 58.1 uT, decisions 0, 1 | 55.7 uT, decisions 0, 1 |
| 4 | 88.2 uT, decisions 0, 1 | 89.4 uT, decisions 0, 1 |

Where the first decision stayed, the figure moved by at most 2.5 uT. In sample 2 the new comparator's own offset draw turned the first decision over, and the figure moved by the order term of that sample, 85 uT. The comparator change is not an offset mend, and it could not be judged on 12 samples or on the other benches in time, so it is not kept and the comparator is back to the version of 5f0029e. The `channel` run at tt and +10 mT on b390598 (`signoff sim signoff/ranzo.toml channel --corner tt --at bfield_mt=10`) gave no figure, because it had not finished after the bench's 30 minutes on a machine loaded to about 12 processes on 8 cores (24.4 CPU-minutes spent, against 16.4 for the whole run on 5f0029e at lighter load). Whether the shorter strobe costs the simulator more steps was not looked into.
