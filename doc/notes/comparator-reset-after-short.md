# Comparator: a short after a saturated window cleared the decision

The comparator takes IRST as its reset, and the first version of the latch window cleared D in every PH2 in which IRST was high. With the reworked controller a saturated window of 128 bits or more shorts the integrator for one clock, from the rise of PH1 after its last strobe to the next. D was then cleared in the PH2 of that short, so the rest of the next window's first bit integrated with d = 0 while the controller counted the decision of the strobe. Under a steady overload only every other window came out all ones: at 25 mT and 128 bits the others read 127 of 128 with no OVR. A model that clears D on IRST alone gave 293 failures in the controller's bench (decision kept through a short 260 times, the short erasing one integration 18 times, count plus residue 14 times), and at 19.8 mT with 128-bit windows the channel locked at a code of 1.0, every window saturating, shorted and saturating again.

The 16-bit whole-channel runs cannot show it, because their windows are never shorted and D is already 0 before the first strobe after reset.

## Fix

The comparator clears D only in a PH2 in which RST and STBEN are both high, and the controller holds STBEN high while its phase-1 reset synchroniser holds it in reset. A short after a saturated window or after a TEST or WSEL change comes in a clock without a strobe, so it keeps the last decision, and the integrator and the controller go on with the same bit. The controller no longer captures d again after a short.

In the comparator's scratch bench (the four corners) RST with STBEN cleared D at the next PH2, RST without STBEN left it as it was, and every other case kept its result. The controller's bench on the model with the same rule reads 0 failures, and the model's tests include the bit after a saturation short (7/8 of a bit with d still 1).
