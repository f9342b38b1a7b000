# Sign-off run time and its levers

A whole `signoff run` of the present circuits needed 409 CPU-minutes against a budget of 200. The whole-channel runs alone take about 155 of them, and none of the simulator settings we measured makes them cheaper without moving the code. The short benches gave up their extra warm-up clocks. This note gives where the time goes, the reference the levers were judged against, and every lever tried.

Every run below is a schematic run of `signoff sim signoff/ranzo.toml BENCH --corner NAME` on the circuits of commit 6918ee1, with `rusage all` added to a scratch copy of the deck, while two to seven other ngspice runs shared the machine. CPU seconds are user plus system time of the whole `signoff sim`. They vary by about 15% with the load beside a run, so levers are compared on timepoints and Newton iterations as well.

## Where the time goes

| Bench | ngspice runs in a whole run | CPU s per run at tt | Accepted / rejected points | CPU-minutes in a whole run |
|---|---|---|---|---|
| `channel` (140 us) | 8 | 1162 | 46,762 / 17,710 | 155 |
| `selftest` (75 us) | 4 | about 630 | | about 42 |
| `offset` (27 us) | 12 | about 230 | | about 46 |
| `gain_ratio` (36 clocks) | 7 | 501 | 28,473 / 9,462 | 58 |
| `settling` (21 us) | 4 | 439 | 46,221 / 13,533 | 29 |
| `stability` | 4 | 135 | | 9 |
| `noise` | 1 | 83 | | 1.4 |
| `startup` | 4 | 7 | | 0.5 |
| Sum at tt rates | | | | about 340 |

The last whole run took 409 CPU-minutes, because the other corners take longer and the runs shared a loaded machine. The `selftest` and `offset` lines are scaled from the `channel` run, whose rate of 335 points a microsecond is the same before and after the first live clock. `gain_ratio` runs once at tt and twice at every other corner, because the tt reference runs beside the corner. That reference is the same computation at every corner (with 8 warm-up clocks, 22,427 points and 122,333 iterations at tt and again beside ss_hot), but benches share no results, so three of the seven runs repeat one another. At ss_hot the corner and its reference took 1241 CPU-seconds together.

### Inside a whole-channel run

In the `channel` run at tt and +10 mT, 75% of the CPU time is device evaluation (871 s), 11% LU factoring and 3% solving. Each timepoint takes 4.7 Newton iterations. Of the 336 points of a clock, about 174 fall in the 40 ns after CLK falls and 110 in the 40 ns after it rises, in bursts of 15 to 30 points a nanosecond while the clock buffer, the phase gates, the controller's bridged outputs and the comparator switch. The rest of the clock takes one point every 20 ns, which is the step limit, so the limit sets only 14% of the points.

Raising `itl4` from 10 to 30 gave the same run point for point, so no point is rejected for want of Newton convergence. All 17,710 rejected points are truncation-error rejections at the start of an edge burst.

## The reference

The `channel` run at tt and +10 mT was repeated with reltol 1e-4 in place of 1e-3 and a step limit of 10 ns in place of 20 ns (xtrtol 3 and KLU in both). It ran outside `signoff sim`, because it needs more than the bench's 30 minutes, and its data went through `benches/conversion.py channel --bits 16 --check-count`. Six of its 139,892 points repeat a time to the nine digits of `wrdata` and were dropped before the measurement.

| Run | reltol | Step limit | CPU s | Accepted / rejected | error_pct | DAC step (mV) | Edge margin (ns) |
|---|---|---|---|---|---|---|---|
| reference | 1e-4 | 10 ns | 2462 | 139,892 / 52,286 | -0.283 | 42.589 | 9.86 |
| as committed | 1e-3 | 20 ns | 1162 | 46,762 / 17,710 | -0.554 | 42.590 | 9.47 |

The committed settings already read 0.27% of full scale below the reference. The DAC step agrees to 0.002% and both runs count 12 of 16, so the difference lies in the integrator residues. With reltol 1e-3, Newton accepts about 0.9 mV of error on each integrator output, and 1.8 mV in the difference of the first and last residues is 0.27% of the window's 16 DAC steps. A run that is to stay within 0.1% of the reference therefore needs a tighter reltol than the one in place, not a looser one. With reltol 3e-4 and the 20 ns limit the run reads -0.309% (edge margin 9.86 ns, DAC step 42.591 mV), within 0.03% of the reference, but it takes 2172 CPU-seconds.

## Levers on the whole-channel run

Each change was made to a copy of the committed `channel` deck at tt and +10 mT.

| Change | CPU s | Accepted / rejected | Newton iterations | error_pct | DAC step (mV) | Taken |
|---|---|---|---|---|---|---|
| none | 1162 | 46,762 / 17,710 | 305,675 | -0.554 | 42.590 | |
| chgtol 1e-13 | 615 | 25,231 / 7,847 | 186,499 | -4.204 | 43.376 | no |
| itl4 30 | 1124 | 46,762 / 17,710 | 305,675 | -0.554 | 42.590 | no, the same run |
| default sparse solver in place of KLU | over 1350, stopped | | | | | no, slower |
| reltol 3e-4 | 2172 | 93,079 / 38,613 | 547,296 | -0.309 | 42.591 | no, within 0.03% of the reference at 1.9 times the time |
| reltol 1e-4 | over 2650, stopped | | | | | no |

Raising chgtol loosens the truncation error of every charge below 1e-13 C, which covers every device charge in the gates and switches, and it halves the run. The code then moves by 3.9% of full scale and the DAC step by 1.8%, so switch charge is a large part of what the edge bursts integrate. The first-cut measurements of gear integration, xtrtol 5, device bypass and a 100 ns step limit (1 to 6% of full scale each) point the same way.

The controller's bridges, with their 1 ns edges, are defined inside the `ranzo` subcircuit, and a `.model` in a bench cannot replace a model defined there. Their breakpoints and edge rates therefore could not be changed from the benches. On the first-cut circuits, slower control edges or no flag bridges saved 3 to 6%.

## Levers on the short benches

| Bench and change | Corner | CPU s | Accepted / rejected | Newton iterations | Figures | Taken |
|---|---|---|---|---|---|---|
| `gain_ratio` as committed | tt | 501 | 28,473 / 9,462 | 155,207 | add 133.30, sub 133.15 uV/mT, drift -0.006% and -0.007% | |
| `gain_ratio` with KLU | tt | over 1260, stopped | | | | no, slower |
| `gain_ratio` with 8 warm-up clocks, clock starting high | tt | 473 | 22,427 / 7,484 | 122,333 | add 133.30, sub 133.15 uV/mT, drift -0.004% and -0.004% | yes |
| `gain_ratio` as committed | ss_hot | 1241 for both runs | | | deviation +0.0900%, drift -0.015% and -0.017% | |
| `gain_ratio` with 8 warm-up clocks, clock starting high | ss_hot | 950 for both runs | 21,657 / 7,184 | 118,799 | deviation +0.0903%, drift -0.004% and -0.004% | yes |
| `settling` as committed | tt | 439 | 46,221 / 13,533 | 211,150 | 202.12 ns, subtractor 317.94 ns, final 5.3316 and 1.3275 mV | |
| `settling` with 8 warm-up clocks | tt | 273 | 25,138 / 7,071 | 111,419 | 202.08 ns, subtractor 317.95 ns, final 5.3316 and 1.3276 mV | yes |
| `settling` as committed | ss_hot | 440 | 44,020 / 12,735 | 199,576 | 280.08 ns, subtractor 440.16 ns, final 5.2857 mV | |
| `settling` with 8 warm-up clocks | ss_hot | 233 | 23,888 / 6,540 | 104,731 | 280.18 ns, subtractor 440.10 ns, final 5.2860 mV | yes |

The sample values of `gain_ratio` at tt agree with those after 16 warm-up clocks to 1e-4 of each sample. The `settling` run with 8 warm-up clocks accepts 54% of the points and takes 53% of the Newton iterations of the 16-clock run. Both benches still judge the same cycles and the same amplify phase, and the drift limit of `gain_ratio` and the final-value checks of `settling` stand unchanged.


## What the budget needs

With the two warm-up cuts, a whole run needs about 25 CPU-minutes less (about 12 in `gain_ratio` and 13 in `settling`, scaled by their Newton iterations). It stays near 315 CPU-minutes at tt rates, and the whole-channel runs stay near 19 CPU-minutes each, against a target of 8.

The time of a whole-channel run is set by the edge bursts, which are the circuits' own switching of small device charges. A bench can trade them only against the accuracy of the code, and the committed settings already spend more of the 0.1% allowance than there is. What would help lies in the circuits and the top level. Control bridges with slower edges, and no bridges for flags that no analog node reads, saved 3 to 6% on the first cut. Fewer gate stages switching at each clock edge in the clock generator and in the blocks' control buffers would shorten the bursts themselves.
