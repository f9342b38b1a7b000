# Integrator: reference branch settling at ss_hot

The first cut used the same small transmission gates (nmos W=1, pmos W=2) on the summing side of both branches, and W=2/4 for the reference tracking. At ss_hot the reference step came out 5.4% to 6.8% low, while the signal branch stayed within 1.5%. At 1.62 V the gates sit at mid-rail with about 0.8 V of drive on either device, so two gates in series in front of 4 pF gave a transfer time constant of the order of 100 ns against less than 480 ns of phase.

The reference branch now has W=2/4 on its summing-side and sign switches and W=4/8 on its tracking, right-plate and joining switches. That is four times the signal branch's gates for four times its capacitance, so the branches keep the same time constants and the same ratio of switch charge to signal charge.

| Corner | sig_plus | sig_minus | ref, SR = D | ref, SR != D |
|---|---|---|---|---|
| tt | -0.04% | -0.13% | -0.03% | -0.09% |
| ss_hot | -0.17% | -0.17% | -0.41% | -0.43% |

The deck was the scratch integrator bench (`integ_tb.sp` from `gen_integ_tb.py`), with 1.35 mV on REFP/REFN through 100 Ohm, eight clocks for each of the four SR and D combinations and ICH +, -, -, +.
