# Offset: the 2-bit figure depends on the order of its two decisions

The residual-offset figure of one mismatch sample changes sign and size with the comparator's first decision after the integrator's reset. At zero field the window always holds one decision of each kind, and the first one is picked by the comparator's offset against a residue of a few hundred microvolts (the integrator leaves reset at the `ota_int` offset). So the order is random from sample to sample, and with it a large part of the figure.

All figures below are schematic, at tt, from scratch copies of the generated `offset` deck of commit da4779e (circuits as in the CI run of 18b84c9). The first decision was set by a source of plus or minus 10 or 15 mV in series with the comparator's input, which moves nothing but the decisions.

| Run | First decision 1 | First decision 0 |
|---|---|---|
| Mismatch off (sample 1's deck) | +61.6 uT | -64.7 uT |
| Sample 2 | +391.8 uT | -146.8 uT |

With the moves of the two bits written as a plus b for one order and c plus d for the other, the difference of the two figures is a term that follows the order (0.54 mV of residue without mismatch, 2.18 mV in sample 2) and half their sum is what stays whatever the order (0.0 and 0.51 mV). In sample 2 the order term is worth plus or minus 270 uT, so a sample's figure is mostly set by which way its comparator fell. Sample 2 flipped its first decision even when only a few `.save` lines were added to the deck, because its comparator saw -0.25 mV against an offset of about the same size.

## Where it comes from

The first bit after reset moves the residue by less than the second bit with the same decision, whichever decision it is. Without mismatch the difference is 0.27 mV per bit, and it sits almost entirely in the four clocks that follow a change of ICH (0.04 to 0.08 mV each, against under 0.01 mV at the other four). Over the window the residue stays on one side of zero (0 to -42 mV, or 0 to +42 mV), so a loss that pulls the residue toward zero at each ICH change reads as an offset whose sign is the first decision's. It is about 1.6e-3 of the residue per change, thirty times the leak that `ota_int`'s 99 dB of gain explains.

A saved run shows what happens at a change. In the latch window the input chopper, the output chopper and the sign switches all moved within 0.2 ns of each other. The output chopper throws each OTA output onto the other integrator output, the summing nodes jump by nearly the whole residue (25 mV at 24.5 mV of residue) and are still about 0.28 of the residue off when PH1E rises 13 ns later. The sign switches of all five cells moved while the summing nodes were already 1.1 mV off, and the OTA's input gates left the summing nodes at the same time, so both carried away charge that followed the residue. This was the first mend (see the note on the chopper order). It removed 41% of the order term without mismatch. The remaining loss still sits at the ICH changes. A charge balance of the summing nodes over the window of the reordered integrator, with their parasitic capacitance fitted on one swap (0.68 of C_I, mostly the OTA's input gates), closes to about 0.01 mV on the other swaps. The loss therefore seems to arise after the window, while the OTA is still recovering when the transfer starts (the summing nodes are still about 0.28 of the residue apart when PH1E rises). That path is not found yet.

An input offset of 1 mV on `ota_int` moved the mismatch-free figure by +21.5 uT (from +61.6 uT), through the same chopper.
