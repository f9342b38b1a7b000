# Plate settling in the sampling phase

With 2 kOhm per contact and 60 pF on every sense node (8 + 2 pF of the adder, 40 + 10 pF of the subtractor, 0.5 pF of the contact), the node collapses when PH1 connects the shorted bottom plates and recovers with a time constant near 120 ns at tt. By the fall of PH1E it is still 4 to 5% short, so both gains read about 7.58 and 7.54 instead of 8 in `benches/gain_ratio.py` at tt. The plan's 375 ns for 0.01% assumed about 0.85 kOhm.

Both amplifiers sample the same nodes through switches with the same RC, so the error is common to them and drops out of the ratio to first order. It does not cancel in the code if the plates' real source resistance differs between the contacts.
