# Gain ratio at ss_hot

`benches/gain_ratio.py` at ss_hot gave deviation_pct = -1.56 against the 0.3% row. Both gains drop there (adder 6.98, subtractor 7.05, against 7.58 and 7.53 at tt), the adder by more. The samples were still drifting by about 0.03% a clock at 6.5 us, and the first sample after the input flip was 11% short of the later ones, so part of the result is start-up and memory from the previous sample rather than steady-state gain. Even the third samples give a ratio 2.4% off tt.

The cause is not found yet. The settled output itself is not the limit (settle_ns = 289 at ss_hot), so the loss comes from the sampling phase. The suspects are the weak transmission gates at VDD/2 and 1.62 V (the PMOS is nearly off at VCMI = 0.81 V) on the summing-node reset and the C_f park, and the plate settling, which the two amplifiers may not share exactly at this corner. This is open.
