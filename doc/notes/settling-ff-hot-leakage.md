# Settling at ff, 125 C, 1.62 V: the held output drifts

At the crossing of ff devices, 1.62 V and 125 C with low R and C (`make crossings`, schematic, commit bc7f1e7), `settling` printed no settling time. Junction leakage at the summing nodes moved the held adder output by 0.32 uV during the 5 us hold, so the final value is not steady to 0.01% (0.53 uV); against it the adder is 0.026% away at 450 ns. At ss_hot, also 125 C, the drift is 0.019 uV and the figure is 280 ns.

The cause is leakage on fast devices at high temperature, which the held run integrates for ten times the length of a real amplify phase. No fix is made yet: the bench needs a final value that leakage does not move (for example the slope fitted out of the hold), and the whole channel at that crossing has not been run to tell whether the ramp matters to the code. It stands in `signoff/pending` as `crossing_ff_hot_low_vdd`.
