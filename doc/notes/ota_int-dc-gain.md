# ota_int: DC gain short of 80 dB with a short input pair

The first sizing on the low common modes had an lvt PMOS pair of W = 40, L = 1 at VCMI, NMOS loads of L = 2 and a plain NMOS second stage. Its open-loop gain was 67.5 dB at ss_hot (72.0 dB at tt) in the scratch deck `ota_dc.sp`, which servoes the outputs to balance through 1 TH and reads the gain at 100 Hz.

The pair sat at only 0.29 V of source-drain voltage, because its source is one lvt V_SG above VCMI (0.96 V at ss_hot) and the second stage holds its drains near 0.67 V. Its output conductance was 8 uS against a gm of 0.19 mS, so the first stage gave 25 dB. The second stage gave 42 dB, limited by the NMOS driver's own output conductance.

We lengthened the pair to L = 2 (W = 80), made the loads L = 8, and cascoded the second stage with lvt devices. The lvt drivers hold the first-stage nodes near 0.50 to 0.58 V, which gives the pair 0.46 V or more. The cascode gate is a 10 uA lvt diode (W = 1, L = 1) that leaves the drivers 0.19 to 0.27 V. The gain is now 98.8 dB at tt, 94.1 dB at ss_hot, 100.1 dB at ss_cold and 99.9 dB at ff_cold in the same deck. The cascode costs output swing at the bottom: the outputs stay in saturation down to about 0.36 V at ss_hot.
