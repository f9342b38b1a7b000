# Clockgen: early-fall window at ss_cold

PH1E and PH2E fall ahead of their phase by the delay of a poly resistor into a MIM capacitor (`ramp1`, `ramp2`), read by an inverter. The window asked for is 3 to 5 ns at every corner, a spread of 1.67. The RC alone spreads by about 1.8 between ff_cold (res low, cap low, -40 C) and ss_hot (res high, cap high, 125 C, and the resistor's positive temperature coefficient), so no single RC fits the window.

The first cut used a mid-rail detector and gave 3.5 ns at ff_cold and 6.7 ns at ss_cold. At ss_cold the detector tripped late on the falling ramp because of the high thresholds at 1.62 V. A detector with a strong nmos (W=4 against a pmos of W=1) moves the trip point down on the falling ramp and shortened ss_cold the most. With the resistor at L=29 the early fall measures as follows in `benches/edges.sp`.

| Corner | early1_ns | gap12_ns |
|---|---|---|
| tt | 3.80 | 9.32 |
| ss_hot | 4.84 | 12.01 |
| ss_cold | 5.22 | 13.70 |
| ff_cold | 3.03 | 7.00 |

The window still misses by about 0.2 ns at ss_cold. We kept the lower end, since 3 ns is the margin that bottom-plate sampling depends on, and a slightly later early fall at ss_cold only shortens tracking by a fraction of a percent of the phase. Closing the window needs a delay whose spread does not follow the poly sheet and the MIM together, for example a current-starved stage biased from the bias block.
