# bias: low-current state at ff_cold after a supply step

At ff_cold the settling deck, which starts from ngspice's operating point with the full supply applied (the operating point converged only by the transient fallback), ran the whole 13.6 us with VCMI at 0.30 V and VCMO at 0.39 V instead of about 0.47 V and 0.55 V, and drew 1.59 mA against 2.51 mA after a supply ramp. The amplifiers still worked at the lower levels (adder gain 7.90), but their summing nodes sat at 0.18 V in the amplify phase and the adder missed 0.01% at 450 ns (0.043%).

The same state shows on `bias` alone. Four copies started at t = 0 from different node voltages with the full 1.98 V, reltol 1e-6 and `uic`, all ended at VCMI 0.296 V and VCMO 0.342 V after 10 us and were still at 0.29 V and 0.34 V after 30 us, about 64% of the reference current, while `.op` of the same netlist gives 0.466 V and 0.543 V. From a supply ramp the core starts correctly at every corner (`benches/startup.sp` at all four corners, plate current 288.6 uA at ff_cold, and the ramp decks of the amplifiers).

The cause is not found, and the core is unchanged from the first cut apart from the new mirror branches for VCMI and VCMO. Benches that apply the full supply at t = 0 should ramp it instead until this is understood. The decks were `settle_ff_cold_run.sp` and `bias_states.sp` in the run folder.
