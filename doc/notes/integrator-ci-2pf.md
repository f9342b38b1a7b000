# Integrator: C_I of 2 pF (offset mend 2)

After the chopper reorder (mend 1) the 2-bit offset still moved with the order of its two decisions, by plus or minus 37 uT without mismatch. The loss that causes it is a fixed fraction of the residue at each ICH change (see the note on the decision order). With C_I doubled the same charge gives half the residue, so the lost charge halves against the unchanged reference charge, and the order term should halve in field units.

It did in the mismatch-free trial: the two orders gave +20.9 and -18.6 uT against +39.3 and -34.2 uT with 1 pF (scratch copies of sample 1's deck with the kit's mismatch off and plus or minus 10 mV at the comparator's input, tt, schematic). The DAC step falls from about 42.6 to 21.3 mV a bit.

The 12-sample run (`signoff sim signoff/ranzo.toml offset --corner tt -j 2`, commit d4925f2, schematic) was stopped after its second sample, which gave no figure: "the DAC step needs bits of both decisions". Its residues at the three strobes were +1.67, -18.56 and -38.67 mV, and both bits took d = 1. The comparator's offset (about 13 mV sigma for its 1.4 um^2 pair) is now compared with a residue swing of about 21 mV instead of 43 mV, so it exceeded the residue in that sample, and a 2-bit window that holds only one kind of decision cannot be read. Sample 1 read 185.9 uT. A first-order loop would run on through such an offset, but the row's window cannot, and roughly one sample in ten would fail this way.

The change is not kept and C_I is back to 1 pF. Doubling C_I would need a comparator pair of about four times the area to keep the residue swing above three sigma of its offset. We did not try that combination, because the 12 samples of mend 1 show the order term at only about plus or minus 36 uT (the six windows that began with d = 1 average 128 uT and the other six 56 uT), so halving it would move the sigma of 105 uT very little.
