# Sign-off run time and its levers

A whole `signoff run` of the present circuits needs about 400 CPU-minutes against a budget of 200. The whole-channel runs alone take about 156 of them, and no simulator setting that we measured makes them cheaper without moving the code. This note gives where the time goes, the reference the levers were judged against, and every lever tried.

## Where the time goes

Every figure below is from `signoff sim signoff/ranzo.toml BENCH --corner tt` on the schematic, with `rusage all` added to a scratch copy of the deck, while two to seven other ngspice runs shared the machine. CPU time on this machine varies by about 15% with the load beside it, so levers are compared on timepoints and Newton iterations as well.

| Bench | ngspice runs in a whole run | CPU s per run at tt | Accepted / rejected points | CPU-minutes in a whole run |
|---|---|---|---|---|
| `channel` (140 us) | 8 | 1171 | 46,762 / 17,710 | 156 |
| `selftest` (75 us) | 4 | about 630 | scaled by length | about 42 |
| `offset` (27 us) | 12 | about 230 | scaled by length | about 46 |
| `gain_ratio` (36 clocks) | 7 (one at tt, two at each other corner) | 506 | 28,473 / 9,462 | 59 |
| `settling` (21 us) | 4 | 511 | 46,221 / 13,533 | 34 |
| `startup` | 4 | 7 | | 0.5 |
| `stability`, `noise` | 4 and 1 | not measured | | the rest of the 409 |

The `selftest` and `offset` figures are scaled from the `channel` run, whose points per microsecond are the same before and after the first live clock (335 a clock). At other corners the runs take up to a quarter longer.

In the `channel` run at tt, 75% of the CPU time is device evaluation (871 s), 11% LU factoring and 3% solving. Each timepoint takes 4.7 Newton iterations. Of the 336 points of a clock, about 174 fall in the 40 ns after CLK falls and 110 in the 40 ns after it rises, in bursts of 15 to 30 points a nanosecond where the clock buffer, the phase gates, the controller's bridged outputs and the comparator switch. The rest of the clock takes one point every 20 ns, which is the step limit. Raising `itl4` from 10 to 30 gave the same run point for point, so no point is rejected for want of Newton convergence. Every one of the 17,710 rejected points is a truncation-error rejection at the start of an edge burst.

The `gain_ratio` bench at a corner other than tt runs the tt reference deck again beside the corner. That reference run is the same computation for every corner (22,427 points and 122,333 iterations at tt and again at ss_hot), but benches share no results, so three of its seven runs repeat one another.

## The reference

The `channel` run at tt and +10 mT was repeated with reltol 1e-4 in place of 1e-3 and a step limit of 10 ns in place of 20 ns (xtrtol 3, KLU). It took 2621 CPU-seconds and accepted 139,892 points.

| Run | reltol | Step limit | CPU s | Accepted / rejected | error_pct | DAC step (mV) | Edge margin (ns) |
|---|---|---|---|---|---|---|---|
| reference | 1e-4 | 10 ns | 2621 | 139,892 / 52,286 | -0.283 | 42.589 | 9.86 |
| as committed | 1e-3 | 20 ns | 1171 | 46,762 / 17,710 | -0.554 | 42.590 | 9.47 |

The committed settings already read 0.27% of full scale below the reference. The DAC step agrees to 0.002%, and both runs count 12 of 16, so the difference is in the integrator residues. With reltol 1e-3, Newton accepts about 0.9 mV of error on each integrator output, and 1.8 mV in the difference of the first and last residues is 0.27% of the window's 16 DAC steps. A run that is to stay within 0.1% of the reference therefore needs a tighter reltol than the one in place, not a looser one.

## Levers on the whole-channel run

Each change was made to a copy of the committed `channel` run at tt and +10 mT, and run beside one or two others.

| Change | CPU s | Accepted / rejected | Newton iterations | error_pct | DAC step (mV) | Taken |
|---|---|---|---|---|---|---|
| none | 1171 | 46,762 / 17,710 | 305,675 | -0.554 | 42.590 | |
| chgtol 1e-13 | 612 | 25,231 / 7,847 | 186,499 | -4.204 | 43.376 | no, moves the code by 3.9% |
| itl4 30 | 1143 | 46,762 / 17,710 | 305,675 | -0.554 | 42.590 | no, the same run |
| default sparse solver in place of KLU | over 1350, stopped | | | | | no, slower |

Raising chgtol loosens the truncation error of every charge below 1e-13 C, which is every device charge in the gates and switches, and halves the run. The code then moves by 3.9% of full scale and the DAC step by 1.8%, so switch charge is a large part of what the edge bursts integrate. The first-cut measurements of gear integration, xtrtol 5, device bypass and a 100 ns step limit (1 to 6% of full scale each) point the same way.

The controller's bridges and their edge rates are set in the top-level netlist, and a `.model` in a bench cannot replace the ones defined inside the `ranzo` subcircuit, so their breakpoints could not be changed from the benches. The first-cut runs saved 3 to 6% with slower control edges or without the flag bridges.

## Levers on the other benches

| Bench and change | Corner | CPU s | Points accepted / rejected | Figures | Taken |
|---|---|---|---|---|---|
| `gain_ratio` as committed | tt | 506 | 28,473 / 9,462 | add 133.30, sub 133.15 uV/mT, drift -0.006% and -0.007% | |
| `gain_ratio` with KLU | tt | over 1260, stopped | | | no, slower |
| `gain_ratio` with 8 warm-up clocks and the clock starting high | tt | 471 | 22,427 / 7,484 | add 133.30, sub 133.15 uV/mT, drift -0.004% and -0.004% | yes |
| the same | ss_hot | 535 and 593 | 21,657 / 7,184 | deviation +0.090%, drift -0.004% and -0.004% | |
| `settling` as committed | tt | 511 | 46,221 / 13,533 | settle_ns 202.12, sub 317.94 | |
