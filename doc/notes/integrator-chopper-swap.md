# Integrator: charge lost at each chopper swap

The integrator latches ICH, SS and the reference sign in the last few ns of PH2 (PH2 high, PH2E low), so the choppers swap while nothing transfers charge or reads the outputs. Each swap still costs a small part of the integrator's output voltage, pulling it toward zero.

In the scratch bench `integ_tt.sp` (clockgen, 5.4 mV on SIGP/SIGN through 1 kOhm, eight clocks with SS = 1 and eight with SS = 0, ICH +, -, -, +) the first cut drove each chopper pair from two plain inverters. The step that followed a swap came out 0.87% low with 37.8 mV at the output (47 uV lost, 1.2e-3 of the output). The two switches of a pair were both partly on near the crossing, which briefly shorted the summing nodes and the outputs.

A break-before-make driver (two cross-coupled NOR gates and buffers) cut the loss to 23 uV per swap at 37.7 mV in the holding bench `integ_leak_tt.sp` (seven signal clocks, then zero input with ICH running). The same bench at reltol = 1e-6 lost the same 23 uV, so the loss is not a simulator error. The loss then followed the output chopper's width and fell with a larger OTA input capacitance: with the output switches at W = 4 instead of 16 it was 9.7 uV, and with half the input pair width it rose to 49.8 uV. Each swap throws the OTA outputs onto the opposite integrator output, the summing nodes move by nearly the full output voltage for about 50 ns, and the OTA recovers into the start of PH1. We have not yet found which path lets charge leave the summing nodes during that recovery.

With W = 4 the worst step error in `integ_tt.sp` is -0.19% at tt and -0.22% at ss_hot, both at 37.7 mV of output, and within 0.05% with the output near zero. The mean error is the same for both chopper states. Finding that path, or a swap that disturbs the outputs less, is still open.
