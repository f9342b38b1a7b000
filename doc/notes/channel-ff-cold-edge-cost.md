# Whole channel at ff_cold: twice the cost of tt at every clock edge

The `channel` run at ff_cold and -10 mT does not finish within its 30 minutes. Watched in 1 us slices (schematic, commit 6918ee1, the deck of `signoff sim` run directly with ngspice), it reached 65 us in 1,352 CPU-seconds, which puts the whole 139 us near 48 minutes. Every microsecond costs about the same from 2 us on, so nothing stalls or grows during the run.

| Corner, per microsecond of a live clock | Timepoints | Newton iterations | Iterations per point | CPU s |
|---|---|---|---|---|
| tt | 450 | 2,200 | 4.7 | 10 |
| ff_cold | 690 | 6,300 | 9.2 | 17 to 27 |
| ss_hot with `pivrel=0.1` | 446 | 2,080 | 4.7 | 10 |

Away from the edges both corners take the 20 ns step limit. The difference is in the 20 ns after each clock edge, where ff_cold accepts about 250 points after the rising edge and 175 after the falling edge, against 120 and 100 at tt, and 376 steps below 25 ps in 2 us against 101. The nodes that set those short steps are spread over the clock generator's delay chain (`late1_inv`, `late2_inv`, `ramp1`, the phase drivers), the integrator's transfer and latch-window drivers and the spin-matrix gate drivers. At 1.98 V and -40 C every gate switches faster and harder, and each step needs about twice the Newton iterations. It is the edge rate of the whole digital part, not a floating node or a ringing loop.

The stale-pivot stall of ss_hot (see Whole channel at ss_hot: Newton stalls on stale KLU pivots) is not the cause here. SPARSE 1.3 took the same 669 points and 5,588 iterations for the second microsecond as KLU, and `pivrel=0.1` left the counts unchanged.

This is not mended. Bringing the run inside 30 minutes needs about half the cost per edge at ff_cold, either from softer edges in the gates that switch at every clock or from the bench's run length and options.

With the clock generator's hold-off change and the plate mirror as one instance (commit 23c7dbc), the run at ff_cold and -10 mT still stopped at 30 minutes. Run directly with stops every 10 us it took 163 CPU-seconds for each 10 us, about 38 minutes for the whole run. Stops around one clock edge put 14 to 19 Newton iterations on each point of the clock generator's edge groups at ff_cold, against 4 to 8 at tt, and a plain chain of minimum inverters shows the same doubling on its own (3.7 iterations a point at tt, 7.9 at ff_cold). The cost is every switching gate at -40 C and 1.98 V, and gmin, abstol and vntol leave it unchanged. The levers and their figures are in the run-time note under Circuit levers on the clock edges.
