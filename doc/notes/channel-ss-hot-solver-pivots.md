# Whole channel at ss_hot: Newton stalls on stale KLU pivots

The `channel` run at ss_hot did not finish within its 30 minutes. Watched in 1 us slices (schematic, commit 6918ee1, +10 mT, the same deck run directly with ngspice), it took about 1,800 timepoints and 48,000 Newton iterations for every microsecond from 1 us on, and about 160 CPU-seconds per microsecond, against about 450 timepoints, 2,200 iterations and 10 CPU-seconds at tt. The stall does not sit at a clock edge or in one phase. It starts while the supply ramps (near 0.7 us) and holds through the quiet parts of both phases with reset still asserted.

In the quiet parts the steps run 0.34, 0.68, 1.36 ns and then fail at 2.73 ns, where the step is cut by exactly 8, which is ngspice's answer to a Newton iteration that did not converge. With `itl4` lowered from 10 to 3 the failing step dropped to 2.18 ns, so it is the Newton loop that fails, not the truncation error. The accepted values of a few gate nodes held near 0 V by an on NMOS (`s180_sense` and `s180_on` of a spin matrix) jumped by 10 uV to 8 mV from point to point, far above their 1 uV tolerance.

The cause is the linear solver, not a circuit node. KLU reuses the pivot order of its first factorization on every later Newton iteration and does not check it again, and at ss_hot some of those pivots no longer give an accurate solution. The evidence:

| Run (ss_hot, +10 mT, 1 to 2 us) | Timepoints | Newton iterations | CPU s |
|---|---|---|---|
| KLU, as the decks run | 1,758 | 48,350 | 133 to 186 |
| SPARSE 1.3 | 440 | 2,038 | 16 |
| KLU with `pivrel=0.1` | 414 | 1,835 | 9 |
| KLU with `pivtol=1e-6` | 1,758 | 48,350 | 186 |

Cutting the deck down pointed at the spin matrices, but not at any one device. The stall stayed with only one spin matrix, with its plate EMF set to zero, with an ideal plate current, with standard-threshold sense switches, with no junction areas on them and with 1 pF on every sense gate. It went away when the A-contact sense switches of phases 90 and 270 got a gate driver of their own, although their gate voltage was unchanged, and it stayed when the C-contact switches were moved off the shared gate instead. A change in the matrix structure that leaves the circuit's behaviour alone moves the stall, so the spin matrix is only where the bad pivots happen to fall. No circuit change is made for it.

The fix is a relative pivot threshold of 0.1 in the whole-channel decks (`.option pivrel=0.1` beside `klu`), so that KLU orders on pivots that stay usable. SPARSE also runs cleanly, but it costs about 1.5 times as much per iteration at ss_hot and more than 3 times as much at ff_cold. `benches/channel_harness.spice` now sets the option for every whole-channel run.

With `pivrel=0.1` the whole channel at ss_hot gives the figures below (schematic, commit 6918ee1, `benches/channel.sp` under the corner header of `signoff sim`, run directly with ngspice with the option added and a stop at every microsecond to log progress):

| Field | error_pct | edge_margin_ns | CPU s |
|---|---|---|---|
| +10 mT | -0.584 | 11.9 | 1,430 |
| -10 mT | +0.257 | 12.4 | 1,349 |

Both runs took about 446 timepoints and 2,070 Newton iterations per microsecond, close to tt. `selftest` at ss_hot with the same option gave error_pct -0.639 and edge_margin_ns 12.7 in 703 CPU-seconds.

With the option at tt (+10 mT, same deck) the channel gave error_pct -0.771, power 5.26 mW and edge_margin_ns 9.4 in 1,333 CPU-seconds, against -0.69 from `signoff sim` without it. The 0.08% of full scale between them is within what other solver settings move the figure (see Whole-channel run time and its levers), but the part due to the option alone and the part due to the stops were not separated.

The same option also kept sample 8 of `offset` at tt (commit 6918ee1, xtrtol 3, run directly with ngspice) from the comparator latch swap described in the note on the one-decision window: its two bits took opposite decisions and it read 154 uT in 302 CPU-seconds. One sample is not enough to drop xtrtol 1 from `offset`, so the bench keeps it.
