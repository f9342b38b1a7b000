# Settling bench at ff_cold: operating point lost after the OTA common-mode fix

After the adder and subtractor OTAs took transmission gates on their CMFB sense side and their loads from the tail diode (commit 79224f8), `signoff sim signoff/ranzo.toml settling --corner ff_cold` no longer found an operating point. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point that took 5.6 CPU-minutes by itself. The whole run was stopped after 16 minutes. The operating point itself, once found, was sound (adder outputs at 0.96 V before the first clock, `cmc` 7 mV from `cmref`).

Each of the two OTA changes alone let the default solver converge within 6 CPU-seconds, so the failure is the solver's luck on this deck rather than a fault of either change. Raising `itl1` and `itl6` to 400 did not help. With `.option klu` the operating point converges at once (dynamic gmin stepping completes) at ff_cold.

KLU is now set in `benches/settling.sp`. On the same circuits it gives the same figures and takes less time:

| Corner | Solver | CPU s | settle_ns | sub_settle_ns |
|---|---|---|---|---|
| tt | default | 221 | 208.35 | |
| tt | KLU | 143 | 208.36 | 326.24 |
| ff_cold | default | over 960, stopped | | |
| ff_cold | KLU | 129 | 150.35 | 237.49 |

The tt default run is `signoff sim` of the bench; the KLU runs are copies of its generated deck with only `.option klu` added, run by ngspice alone.

## At tt after the clock generator's change

In the CI run of commit c62e00b, which also carries the clock generator's hold-off change and the integrator's chopper reorder, the `settling` run at tt failed all three stepping methods with KLU too and used the transient fallback. It printed 208.5 ns, against 208.4 ns from the run above whose operating point converged, so the settled state is the same, but the bench still depends on the solver finding its start. The item stands in `signoff/pending` until the bench has a start-up path of its own.
