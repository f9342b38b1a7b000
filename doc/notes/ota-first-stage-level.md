# OTA first stage: drain level and gain

With a core `nfet_01v8` second stage (W=16 L=0.5 at 100 uA), the first-stage outputs of `ota_add` sat at 0.76 V at tt. With VCMI at 0.45 V the lvt input pair's source was at 1.09 V, which left the pair 0.33 V from source to drain, and its output conductance (27 uS at 110 uA) held the amplify-phase loop gain at 1 kHz to 42.5 dB, an open-loop gain near 2300.

The second stage is now `nfet_01v8_lvt` (W=80 L=1.5 at 80 uA), which holds the first-stage outputs at 0.55 V at tt. With a longer pair (W=800 L=1.5) and L=8 loads, the loop gain at 1 kHz is 49 dB at tt, an open-loop gain near 5000. A shorter pair does not help. With L=0.5 in `ota_sub` the pair's output conductance was 0.2 mS per W=800 part against 3.3 mS of gm, and the loop gain fell to 38 dB, against 47 dB with L=1.

The deck was the scratch AC bench in the run folder (`ac_ota_add_tt_amp.sp`, `ac_ota_sub_tt_amp.sp`), with `bias` and an ideal amplify-phase network.
