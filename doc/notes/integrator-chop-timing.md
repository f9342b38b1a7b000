# Integrator: chopper swap during the charge transfer

With the summing-side switches on PH1E, the integrator's step came out 1.6% low (signal branch at full scale, tt), against 0.2% with ICH held constant. ICH changes about 2 ns after PH1 rises, which is when the branch charge arrives at the summing nodes. The amplifier input then carries a differential of a few hundred microvolts, and the input chopper moves the charge on the input-pair gates to the other summing node.

The summing-side switches now close about 10 ns after PH1E rises (a poly and MIM delay with a NAND, `xfer_on` and `xfer_off`) and still open with PH1E. The choppers have settled by the time the charge arrives. The step error fell to -0.4% and +0.02% for the two signs at tt, and to -0.04% and -0.13% once the reference switches were also resized (see integrator-reference-settling.md).

A smaller effect is left. Each ICH change still costs about 1e-3 of the output voltage, as the amplifier's internal nodes flip. It acts like a weak leak and pulls the step toward zero by a few tenths of a percent when the output is away from zero.

The deck was the scratch integrator bench (`integ_tb.sp`, written by `gen_integ_tb.py`): clockgen, bench bias fixtures, 5.4 mV differential on SIGP/SIGN through 100 Ohm, eight clocks with SS = 1 and eight with SS = 0, ICH +, -, -, +.
