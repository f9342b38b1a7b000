# Mid-rail switches at ss_cold

Every switch of the adder and the subtractor that works at VDD/2 (summing-node reset to VCMI, C_f park on VCMO, output short, feedback switch, and the CMFB switches inside the OTAs) is a transmission gate of core devices. At ss_cold (1.62 V, -40 C) the NMOS has about 0.8 V of gate drive against a threshold near 0.8 V with body effect, and the PMOS is off. A gate of W = 2 and 4 um measures 109 kOhm at 0.81 V against 4.1 kOhm at tt (scratch deck `ron.sp` in the run folder).

`benches/settling.sp` gave settle_ns = 480 at ss_cold (limit 450), and `benches/gain_ratio.py` gave gains of -16.6 and -2.5, so the amplifiers do not work at that corner. The integrator's tracking gates (W = 1 and 2 um) see the same problem. This is not fixed. Wider gates only scale the resistance down linearly, so the likely fix is boosted gate drive for the mid-rail switches, or moving the switched common modes away from VDD/2 with a matching input pair.
