# spin_matrix: PMOS bias switch would not turn on at ss_cold

A W=100 L=0.15 PMOS from ISRC (near 1.03 V) to a contact, gate at VSS and n-well at VDD, measured 2.5 kOhm at ss_cold. The 0.6 V of reverse body bias raises its threshold above the 1.0 V of gate drive that is left.

The four bias switches now share an n-well tied to ISRC, which removed the body effect (0.5 kOhm for the same device), and are W=500. At ss_cold the switch is still only about 360 Ohm because ISRC sits at 0.98 V with 224 uA, which costs 80 mV of headroom and leaves the cascode 0.2 V above VDSAT. A lower on-resistance needs a gate below VSS.

The deck was a DC operating point of single switches at the four corners, then a transient of `bias`, `plate_source` and `spin_matrix` on a resistor plate stand-in stepping 0, 90, 270, 180.
