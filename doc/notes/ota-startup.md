# OTA start-up

The switched-capacitor CMFB leaves `cmc` without a DC path, so the operating point that ngspice finds at t = 0 is arbitrary. In a scratch integrator deck (reset switch from each output to the opposite input, as an integrator reset does) the OTA started with `cmc` high, the outputs at VSS and the inputs at VSS through the reset. The pair was off, the loads held the first-stage nodes high, and the state never left.

Two things fixed it. A keeper (`m_keep_p`, `m_keep_n`) on each first-stage node sinks a little more current than the fixed part of the loads in `ota_int`, so the first stage is pulled down when the pair is off. In `ota_add` and `ota_sub` the summing nodes are tied to VCMI in every PH1, so their pair is never off for long. From an arbitrary start the outputs now reach VCMO within about 4 us. Benches that use these OTAs should allow 5 us of clocks before measuring.
