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

## Circuit levers on the clock edges

This round changed the circuits that switch at each clock edge and the top level, and left every simulator setting as committed. The base is commit da4779e. Its `channel` run at tt and +10 mT (`signoff sim signoff/ranzo.toml channel --corner tt --at bfield_mt=10`, schematic) read -1.657% of full scale, DAC step 42.860 mV and edge margin 9.23 ns in 796 CPU-seconds with 46,861 accepted points. That run carries a comparator latch swap in its first live bit (D changes at 11.505 us, when φ2 falls, and that edge is the 9.23 ns margin), which is the cause given in the note on the first bit at tt.

CPU seconds in this round moved by half for the same deck with the load that other runs put on the machine (a 16 us run took 85 s and 130 s for the same points and iterations), so the levers below are judged on accepted points, rejected points and Newton iterations, and on the number of transistors the simulator evaluates.

### What switches at each clock edge

Accepted points of five live clocks (11 to 16 us) at tt and +10 mT, commit da4779e, grouped by time after each CLK edge. The nodes are those that swing in each group, in the order they switch.

| After the edge | Nodes | Points in 5 clocks |
|---|---|---|
| CLK falls, 0 to 4 ns | CLK ramp, `clk_inv`, `clk_buf`, `go1`, `early1`, `ph1e_nand`, PH1E, PH1EB, the integrator's `xfer` and the adder cells' `g_rst` | 155 |
| 4 to 10 ns | `ramp1` trips `late1`, PH1, PH1B, the integrator's `park`, the cells' `g_chp` and `g_str` | 75 |
| 10 to 18 ns | `hold1` trips, `go2`, `early2`, `late2`, PH2 and PH2E, then the input bridge, the controller and the output bridges' 1 ns ramps, the spin matrices' input buffers, sense drivers and bias drivers, the H-bridges' POL buffers and the integrator's sign latches | 374 |
| 18 to 23 ns | `hold2` rising after PH2 rose, and `s*_late` of the spin phase just turned on | 67 |
| 23 to 45 ns | the old spin phase's bias switch opening (`s*_bias`, `s*_pgate`, `s*_ngate`), and on every fourth clock the H-bridge diagonals, the coil current and the plates' field | 185 |
| CLK rises, 0 to 4 ns | CLK ramp, `clk_buf`, `go2`, `early2`, PH2E, PH2EB, the integrator's `sample` and `win` and its three sign latches with their non-overlap gates | 216 |
| 4 to 10 ns | `late2`, PH2, PH2B, the cells' `g_amp`, the OTAs' reset gates, the integrator's `track` | 97 |
| 10 to 18 ns | `hold2` trips, `go1`, `early1`, `late1`, PH1 and PH1E, the cells' `g_str` and `g_ph1`, the OTAs' `tr` | 168 |
| 18 to 45 ns | `hold1` rising after PH1 rose | 92 |
| rest of the clock | nothing switches, one point every 20 ns | 246 |

Every group is one chain of gates, each stage switching about 50 to 100 ps after the one before it, and a group costs about 10 to 30 points however steep its edges are. Edges that fall in the same group cost little more than one edge. A group that starts on an internal node (a ramp tripping a gate) also starts with two to four truncation-error rejections, because nothing announces it to the time step control, while the CLK ramp and the bridges' ramps are breakpoints.

The flag bridges for COUNT, DONE, OVR and BS switch on the same controller event as the control bridges, and COUNT changes once a conversion, so they add almost nothing.

### Levers

Each lever was run for 16 us at tt and +10 mT from the deck of `signoff sim` with `rusage all` added, which takes five live clocks after the start-up. Levers marked "on top" were run on the hold-off change.

| Change | Accepted / rejected | Newton iterations | CPU s | Taken |
|---|---|---|---|---|
| none (da4779e) | 5,302 / 2,064 | 34,809 | 85 | |
| no flag bridges | 5,294 / 2,067 | 34,736 | 130 | no, 0.2% |
| control bridges with 3 ns edges in place of 1 ns | 5,264 / 2,071 | 34,821 | 87 | no, no change |
| no 20 fF on the control nets | 5,183 / 1,988 | 34,016 | 86 | no, the wire load estimate stays |
| hold-off gate rises with its phase, stacked pmos W=4 | 5,047 / 1,901 | 32,165 | 91 | |
| the same with W=3, which keeps the non-overlap gap | 5,058 / 1,902 | 32,549 | 113 | yes |
| on top, CLK edges of 0.5 ns in place of 2 ns | 5,306 / 1,910 | 32,544 | 109 | no, more points |
| on top, spin delay stage fast on the edge it does not time | 5,110 / 1,939 | 32,842 | 130 | no, more points |
| on top, spin bias overlap about 2 ns in place of 8 ns | 5,160 / 1,975 | 33,056 | 138 | no, more points |
| on top, control nets without their 1 kOhm | 4,976 / 1,873 | 31,915 | 133 | no, 1% fewer iterations for a less real net |
| on top, plate mirror as one device with m=26 | 5,065 / 1,894 | 32,551 | 114 | yes, 50 transistors fewer |

The hold-off change gives the gate that holds one phase off while the other is high (`hold1_inv`, `hold2_inv`) a second input from the phase itself, so it becomes a NOR. Hold-off now rises with its phase inside the phase's own edge group and only its falling ramp is timed, as before, which halves the groups at 18 to 23 ns and 518 to 545 ns (67 to 47 and 92 to 44 points in five clocks). What is left in the first is the spin matrices' delayed copy. Its stacked pmos (W=3 each) trips where the former W=2 inverter did. The phases measured in the 16 us runs, at half supply:

| Circuit, tt unless named | PH1 falls to PH2 rises (ns) | PH2 falls to PH1 rises (ns) | PH1E ahead of PH1 (ns) | PH2E ahead of PH2 (ns) |
|---|---|---|---|---|
| da4779e | 9.04 | 9.11 | 3.55 | 3.68 |
| hold-off NOR, W=3 | 9.01 | 9.05 | 3.56 | 3.71 |
| da4779e, ss_cold | 13.24 | 13.19 | 4.99 | 5.04 |
| hold-off NOR, W=3, ss_cold | 13.28 | 13.35 | 4.99 | 5.18 |

The readings are interpolated between accepted points and carry about 0.1 ns from their spacing (PH2E ahead of PH2 does not depend on the hold-off gate at all). At ss_cold the 16 us run took 5,398 accepted and 2,079 rejected points and 34,990 iterations against 5,535, 2,144 and 35,939 on da4779e.

The plate source's 26 mirror copies are one instance with `m=26 mult=26`. An operating point of 26 separate W=8 L=1 devices against the one instance gave the same current to ten digits at tt, ss_hot and ff_cold. A single W=208 device with nf=26 does not, because the kit's corner shift of the threshold uses the total width (0.7% less current at ff_cold).

Merging edges into one group does not pay. Moving the spin matrices' bias-off edge (about 2 ns after the controls in place of 8 ns) or the rise of their delayed copy into the control group added points, because the chains then overlap without sharing stages. Only removing an edge that nothing uses, as with hold-off, saved points.

### Whole-channel runs

`signoff sim signoff/ranzo.toml channel --corner tt --at bfield_mt=10`, schematic.

| Commit | error_pct | DAC step (mV) | Edge margin (ns) | Power (mW) | Accepted points | CPU s |
|---|---|---|---|---|---|---|
| da4779e | -1.657 | 42.860 | 9.23 | 5.2614 | 46,861 | 796 |
| 2845d2c (hold-off) | -0.568 | 42.587 | 9.95 | 5.2612 | 45,125 | 898 |
| 23c7dbc (plate mirror) | -0.467 | 42.599 | 9.95 | 5.2612 | 45,147 | 752 |

The run on da4779e has the latch swap in its first bit. Both later runs have none, and their D edges all sit 9.95 ns from the phases, so the margin moved with the swap and not with the phases (the phase-1 controls sit at 10.2 to 10.8 ns in all three). The two later runs read -0.568 and -0.467 with the same circuit up to the order of the mirror's devices, which puts the run-to-run numerical spread of `error_pct` at about 0.1% of full scale with the committed settings. The earlier committed run (6918ee1, -0.554%, DAC step 42.590 mV) and the tight reference (-0.283%) still stand as the comparison.

### ff_cold

With hold-off and the plate mirror the `channel` run at ff_cold and -10 mT still did not finish within its 30 minutes. Run directly with ngspice and stopped every 10 us, it took 163 s for every 10 us (56,146 Newton iterations for 6,218 points in the first 10 us), which puts the whole run near 38 minutes.

The stops around one clock edge at 4 us show where the iterations go. The iterations per point of each window are below, -10 mT, commit da4779e.

| Window after CLK falls | tt | ff_cold |
|---|---|---|
| 0 to 1.5 ns (CLK, PH1E) | 7.9 | 16.0 |
| 3 to 4.5 ns (PH1 at ff_cold) | 3.8 | 18.9 |
| 9 to 12 ns (PH2, controls, spin drivers at ff_cold) | 7.9 | 13.9 |
| 12 to 20 ns | 3.6 to 5.0 | 6.3 to 8.9 |
| quiet part of the clock | 3.0 | 2.1 |

The clock generator alone with 200 fF on each phase, 8 clocks, takes 4.4 iterations a point at tt and 12.8 at ff_cold, and the same with ideal resistors and capacitors in place of the poly resistors and MIM capacitors changes nothing. A plain chain of twelve minimum inverters takes 3.7 at tt and 7.9 at ff_cold, and the 4 us channel run takes 4.5 at ff and 27 C and 5.7 at tt and -40 C. So every gate that switches costs about twice the Newton iterations at -40 C and 1.98 V, whatever it drives. It is not a latched node or a stuck time step, and gmin, abstol or vntol leave it unchanged. Only fewer switching transistors or fewer edges lower it.

### Parallel copies in the amplifiers and the integrator

Most transistors the simulator evaluates are copies in parallel. `ota_add` holds 30 devices that repeat another device with the same nodes and size, `ota_sub` 79, the subtractor is five `sc_cell` copies on the same nodes, and the integrator's reference branch is four copies of its cell. Written as one instance each with `m` and `mult` (the kit scales its mismatch draw by `mult`), the channel has 799 transistors in place of 1,120. These blocks were not changed in this round. A scratch copy with all four written that way gave:

| Run (schematic, on 23c7dbc) | Accepted / rejected | Newton iterations | CPU s |
|---|---|---|---|
| tt, +10 mT, 16 us, as committed | 5,027 / 1,882 | 32,347 | 93 and 99 |
| the same with the copies as one instance each | 5,098 / 1,932 | 32,589 | 65 |
| ff_cold, -10 mT, 4 us, as committed | 1,652 / 610 | 18,815 | 52 |
| the same with the copies as one instance each | 1,655 / 606 | 18,007 | 29 |

The whole `channel` run at tt and +10 mT with the copies as one instance took 560 CPU-seconds against 752 and read -1.844% with DAC step 42.591 mV and edge margin 9.49 ns. Its decisions are those of the run on 2845d2c, but every bit with d = 1 moved the residue by -22.0 mV in place of -21.5 mV, so the signal per bit read 3% lower. The power moved by 0.01%. With only the two OTAs written that way the run read -0.449% with DAC step 42.597 mV, power 5.26119 mW and edge margin 9.38 ns (a regular D edge at 19.014 us, whose timing moves by about 0.6 ns with the comparator's overdrive), within 0.02% of full scale of the committed circuit. Its CPU time (1,028 s) was taken with the machine at a load of 12 and cannot be compared. The 3% therefore comes from the subtractor's or the integrator's copies. The cause is not found, and a run of both netlists at reltol 1e-4 should come before those blocks are rewritten.

With the copies as one instance the `channel` run at ff_cold and -10 mT still stopped at its 30 minutes, while the machine ran at a load of 10 to 15 on 8 cores.

### Where this leaves the budget

Per whole-channel run at tt the committed circuits take about 7% fewer Newton iterations and 4% fewer transistors, and the run took 752 CPU-seconds (12.5 minutes) against 796 with others beside it, short of the 8 minutes asked for. At ff_cold a run still needs about 38 minutes, because every switching gate costs about twice the iterations there. The copies in the amplifiers, the subtractor and the integrator are the largest lever left. Written as single instances they cut the CPU time of the same runs by 26% at tt and 44% at ff_cold, which would bring a tt run near 9 minutes and an ff_cold run near 21 minutes on a quiet machine, once the 3% they move in the signal is understood.

Scaling the per-bench table at the top of this note by 0.90 for the benches that run the whole channel (`channel`, `selftest`, `offset`) and by about 0.95 for those that only use the clock generator, a whole `signoff run` comes to about 290 CPU-minutes at tt rates with the committed circuits. With the copies written as single instances as well (0.74 for every bench that contains those blocks, 0.85 for `gain_ratio`, which has only the OTAs) it comes to about 220. Neither meets 200, and the ff_cold runs add their 30 minutes each on top of the tt rate while they stop at the limit.
