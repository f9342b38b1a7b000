# Offset: a 2-bit window with one decision

The `offset` bench at tt with 12 mismatch samples (commit 6918ee1, schematic) gave no figure, because sample 8 failed with "the DAC step needs bits of both decisions". Its residues at the three strobes were -0.14, 42.79 and 85.57 mV, and both live bits integrated with d = 0. At zero field and from a shorted integrator the second decision should have been 1, since the comparator saw +42.8 mV.

The comparator did decide 1 at the strobe of 19.014 us. A rerun of the same sample with the comparator's nodes saved shows `out_p` and `out_n` swapping between two time points 0.43 ns apart at 19.504 us, about 1 ns before phase 2 fell, with the strobe high, the latch fully regenerated and the inputs steady. This is the Newton jump across a step that the note on the whole-channel time step describes. It landed inside the integrator's control-latch window (phase 2 high, its early copy low), so the integrator took D = 0 for the whole bit, and the measurement, which reads each decision as the integrator used it, correctly saw two zeros. The window start, the integrator reset and the comparator's sign were all right.

The same sample rerun to 19.8 us with `xtrtol` at 1 kept D = 1 through the strobe, and its residues agree with the loose run to 0.05 mV before the swap. That run took 1.75 times as long. Two of seven trial runs on sample 1 at `xtrtol` 3 (5 mV at the subtractor's OTA, 10 mV at the comparator) lost a decision in the same way, and both held at 1. The `offset` deck now sets `xtrtol` to 1. With 2 bits no count-plus-residue estimate can recover a window of one decision, because the DAC step and the signal then enter the residue only as their sum. For that reason the measurement was left as it was, and a window of one decision still fails.

A swap inside the latch window would upset `channel` and `selftest` too, where it costs one wrong bit rather than the whole figure. A comparator whose SR latch stops following the regeneration nodes after the first few ns of the strobe would be immune to such a swap whatever its cause.
