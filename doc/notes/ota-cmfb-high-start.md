# OTA common-mode feedback: latched with the outputs at VDD at ss_cold

Both amplifier OTAs come out of the operating point with their outputs near VDD and `cmc` near VSS (see `ota-cmfb-refresh.md`), and only the refresh caps can pull them back. With a single core NMOS on the output side of each refresh cap, that switch cannot pass an output near 1.6 V with 1.62 V on its gate at ss_cold, so the refresh stalled. While the outputs stayed high, the feedback caps and the tracking loads pumped the summing nodes, the bottom-plate park and VCMI upward until the input pair's tail ran out of headroom, and the state held. The settling deck at ss_cold read, near 12 us, both outputs at 1.6 V, the first-stage outputs at 0.1 V, the tail at 1.59 V, the summing nodes at 0.89 V, the park at 0.86 V and VCMI at 0.69 V, and gains of 0.0015 (adder) and 0.0048 (subtractor).

The two output-side refresh switches now have a PMOS beside the NMOS. In normal operation the outputs sit near VCMO and the NMOS carries the charge, while at start-up the PMOS passes the high outputs. In the same deck at ss_cold (6 us from the operating point, reltol 1e-4) the adder output came down to 0.79 V at 5.95 us, against 1.27 V with the NMOS alone. Every other CMFB switch stays a single NMOS.

The decks were `settle_ss_cold_run.sp` and `dbg_sc.sp` from `gen/settle.py` in the run folder (`bias`, `clockgen`, both amplifiers, plates through 2 kOhm and 0.5 pF at 0.6 V, tracking loads of 1 pF and 4 pF per side).

That alone did not clear the state at ss_cold. The bottom-plate park then still latched the amplifiers in every amplify phase, see `adder-park-reservoir.md`.
