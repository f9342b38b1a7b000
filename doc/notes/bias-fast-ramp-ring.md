# bias: start-up and core rang after a fast supply ramp

After a supply that rose in 0.1 to 0.7 us at ff_cold, or in 1 us with tt or ff devices at 1.98 V and -40 C, `ref` swung between about 0.15 and 1.4 V at about 33 MHz for as long as it was simulated. The plate current averaged 160 to 180 uA instead of 240 to 290 uA, and VCMI and VCMO sat near 0.29 and 0.34 V instead of 0.47 and 0.54 V. `startup` ramped the supply over 10 us only, so it passed.

The same state had been seen before without its cause. The settling deck at ff_cold, started from an operating point that ngspice found only by its transient fallback, converted with VCMI at 0.30 V and VCMO at 0.39 V, and copies of `bias` started with the full 1.98 V applied ended at 0.296 and 0.342 V. The benches were then changed to ramp the supply, which hid the fault, and no row kept the case.

## Cause

Until MN2 carries the loop current, the start-up path `ref` -> MS1/MS3 -> `kick` -> MS2 -> `pgate` -> MP4 -> `ref` is a loop of three inversions that bypasses the core's compensation capacitor XCC. MS2 (W=1, L=2) could sink 34 uA (ss_hot) to 117 uA (ff_cold) from `pgate`, against a loop current of 7.2 to 13.6 uA. Held fully on, it drove the loop current to 1.4 to 2.2 times its operating value at every point of a 135-corner grid, with `ref` up to 1.9 V. With `ref` that high, MN1 sinks more than MP5 supplies and pulls `sense` down, so `kick` fell before `sense` reached MN2's threshold. `pgate` then recovered, `ref` dropped below the inverter's trip point and the start-up fired again, about every 30 ns. `sense` averaged about 0.35 V and MN2 never took over.

## Fix

MS2 is now W=0.42, L=16. Held fully on, it sinks 1.6 to 6.0 uA and lifts the loop current to at most 0.73 of its operating value over the same grid (ff, 1.98 V, -40 C, high R and C), with `ref` at most 0.67 V. While the start-up pulls, MP5 therefore outruns MN1, `sense` keeps rising until MN2 takes over, and `kick` falls once. In operation MS2's gate sits at 60 uV at most, so the start-up still draws no static current, and the operating point is unchanged.

A larger capacitor on `kick` (60 or 100 fF) also started every failing case, by slowing the ring. To tell the two apart, a trial kept the short MS2 and put a W=0.42, L=16 device with its gate at VDD in series with it, which limits the current without loading `kick`. All 180 cases at 1.98 V of the grid below started, so the current limit alone is enough.

## Runs

`startup` now judges supply ramps of 10, 1 and 0.1 us at every corner. Before the fix (`signoff sim`, commit f13a552) it read 0, 0.35 and 10 us at ff_cold, where 10 us means not settled in the run, and 0, 10 and 10 us at the new crossings tt_cold_high_vdd and ff_cold_nominal_rc. After it:

| Corner or crossing | 10 us ramp | 1 us ramp | 0.1 us ramp |
|---|---|---|---|
| tt | 0 | 0.76 | 0.94 |
| ss_hot | 0 | 1.20 | 1.38 |
| ss_cold | 0 | 1.10 | 1.23 |
| ff_cold | 0 | 0.48 | 0.66 |
| ss_cold_low_rc | 0 | 0.78 | 0.92 |
| ff_hot_low_vdd | 0 | 0.74 | 0.94 |
| ss_low_rc | 0 | 0.64 | 0.82 |
| ff_high_rc | 0 | 0.90 | 1.08 |
| tt_cold_high_vdd | 0 | 0.62 | 0.80 |
| ff_cold_nominal_rc | 0 | 0.62 | 0.80 |

Settling in us after the ramp ends, schematic. A start from a fast ramp takes about 0.2 us longer than before, because the weaker injector charges `sense` more slowly.

A grid of `bias` with both plate sources and the bench plates, run directly in ngspice with the devices of the fix, covered tt, ff, ss, fs and sf devices, 1.62 and 1.98 V, -40, 27 and 125 C, low, nominal and high R and C, and ramps of 0.01, 0.05, 0.1, 0.3, 0.5, 0.7, 1, 2, 3, 10 and 30 us. All 990 cases settled within 1.40 us of the ramp's end, the slowest at ss, 1.62 V, 125 C, high R and C after a 0.01 us ramp. On the old bias, 26 of the 270 cases with ramps of 0.1, 1 and 3 us never settled. All of them were at 1.98 V after a 0.1 or 1 us ramp, 19 at -40 C and 7 at 27 C (six of those with high R and C). A 1 ns step to 1.98 V at ff_cold left the old bias at VCMI 0.290 V and VCMO 0.338 V after 20 us, and the fixed one at 0.466 and 0.543 V.

The whole-channel harness at ff_cold, with the supply rising in 0.1 us and stopped at 8 us, reads `ref` at 0.979 V with 0.6 mV peak to peak over 6 to 8 us, VCMI at 0.483 V and VCMO at 0.551 V, against 0.481 and 0.546 V from a 1 us ramp. In that harness (reset at 2.7 us, reltol 1e-3) the old bias also started from the 0.1 us ramp, so the top level gives no before-and-after comparison. The fault is judged on `bias` in `startup`.
