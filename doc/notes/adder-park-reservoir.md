# Adder: floating bottom-plate park latched at ss_cold

The adder ports carry no level near the plate common mode, so the first park for the joined bottom plates was a floating 4 pF MIM reservoir in each cell. It meets only the bottom plates, and at tt it settled to 0.63 V against a plate common mode of 0.6 V. It also stores whatever a bad amplify phase does to the summing nodes. Coming out of the operating point with the outputs near VDD, the feedback caps lifted the summing nodes in each amplify phase, the bottom plates followed through C_a, and the reservoir kept that charge. At ss_cold the settling deck read, in the amplify phase near 12 us, the summing nodes at 0.87 V, the park at 0.90 V, the tail at 1.58 V and both outputs at 1.62 V, while in every PH1 the outputs came back to 0.65 V. The input pair had no headroom left, so the state repeated every clock.

The reservoir is now held at VCMO in every PH1 (`xm_pk_rst`) and shares its charge with the joined bottom plates in PH2. Nothing is carried from one clock to the next, and the bottom plates land between the plate common mode and VCMO. In the start-up deck at ss_cold (reltol 1e-4 from the operating point) the adder output at the end of PH2 was 0.75 V at 6.45 us and 0.67 V at 9.45 us, still settling with VCMO, where it had stayed at 1.62 V before. The cost is a small charge into VCMO every clock.

The decks were `settle_ss_cold_run.sp` and `dbg_sc.sp` from `gen/settle.py` in the run folder.
