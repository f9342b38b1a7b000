# Comparator: the decision moved after the integrator and the controller had read it

The comparator was strobed by PH2 and STBEN, so its StrongARM core stayed regenerated and its SR latch followed the core for the whole of PH2. The integrator latches D (with SS, SR and ICH) only in the last 3.9 ns of PH2, where PH2 is high and PH2E already low, and the controller captures d at the next rise of PH1. In the transfer sweep at -19 mT (commit 7a739d7) D decided 0 within 0.9 ns of every strobe and then flipped to 1 between 490.2 and 490.6 ns after PH2 rose, just before PH2 fell, in the five strobes where D repeated 0 and the 16 reference sign switches toggled at the bit boundary. Both the integrator and the controller took the flipped bit, so the residue walked away to -467 mV and the point read +2.21% of full scale. The output chopper was not involved, because ICH is + on both sides of a bit boundary. A reduced loop deck reproduced a late flip 1 ns before PH2 fell and none with tight tolerances, so the flip follows the solver's path, but it needs a regenerated core whose inputs are kicked while its decision is still exposed.

The control-edge check could not see it. It measured SS, SR, D and ICH against PH1 only, and an edge 2 ns before PH2 falls is 12 ns from PH1.

## Fix

The comparator now decides once and then holds its decision away from the core.

- The strobe ends as soon as the SR latch holds the core's decision (node `armed`, pulled low by a decision buffer together with the matching latch output, reset while PH2 is low). The core is back in reset within a few ns of PH2 rising.
- The SR latch takes the decision, and the reset, only while its window is open, from the rise of PH2 until an RC ramp from PH2 trips (node `closed`). D cannot move after that until the next PH2.
- A decision that has not resolved when the window closes keeps the previous D. `armed` then stays high, and every whole-channel run counts such strobes and fails on any.

A first version ended the strobe on the decision buffers alone. In the scratch comparator bench (clockgen PH2, inputs through 1 kOhm and 0.5 pF at 0.55 V, differences of +-1 mV, +-10 uV, 0, +-0.1 V kicked by 0.3 V in the last 4 ns of PH2, a strobe left out and a reset clock) it lost +1 mV at tt and ff_cold, because the core reset cut the set pulse short before the SR latch had flipped. With the latch output in the pull-down of `armed` every +-1 mV, +-0.1 V and 2 mV decision was right at the four corners, the kicks never moved D, and every strobe resolved, with D moving 0.7 to 3.1 ns after PH2 rose. The decisions on +-10 uV and -30 uV were right in 7 of 12 cases over the four corners, against 5 of 12 for the previous comparator, which is the scale of its systematic offset and far below the mismatch offset.

In that bench the window is 34 ns at tt, 49.5 ns at ss_hot, 46 ns at ss_cold and 24 ns at ff_cold. The kit's poly resistor and MIM corners move the RC product by about 2:1 between ss_hot and ff_cold, so the window cannot sit inside 30 to 50 ns at every corner with one RC. We kept the long end under 50 ns, since a D edge after 50 ns fails the whole-channel measurement, and the short end at ff_cold is still 17 times the slowest decision seen there (1.4 ns). A skewed trip inverter reduced the spread between tt and ss_cold but doubled the temperature term, and a MOS gate capacitor in place of the MIM gave 14 to 25 ns for the same R, a spread of 1.8.

## Measurement

`benches/conversion.py` now also checks, in every whole-channel run:

- SS, SR, D and ICH against the integrator's latch window (from the fall of PH2E to the fall of PH2), with the same 5 ns margin as against their phase;
- every D edge after reset release lies within 50 ns after a PH2 that strobed or reset the comparator;
- D held at the close of the latch window equals the controller's capture (BS after the next rise of PH1);
- no strobe leaves `armed` high when the comparator's window closes;
- no decision disagrees in sign with a residue of more than 50 mV before its strobe.

Each has unit tests that must fail: an edge inside the latch window, a late D edge, a wrong decision on a large residue, a capture that differs, an unresolved strobe and a missing column.
