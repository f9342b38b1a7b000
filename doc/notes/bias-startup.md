# bias: start-up diode did not fire at ss_cold

The first start-up was an NMOS diode from `pgate` to `sense`, meant to conduct while the core is off. It started the core at tt, but at ss_cold (1.62 V, -40 C) the current stayed below 1 pA through a 30 us run.

With no current, `pgate` only settles about one PMOS threshold below VDD (0.58 V at ss_cold), which is under the NMOS threshold, so the diode never conducted.

The start-up now senses `ref`, which is held at VSS by R1 whenever the core is off. A skewed inverter (MS1, MS3) drives the injector MS2, which pulls `pgate` down until `ref` passes about 0.6 V. In operation `ref` sits near 1.0 V and the long pull-up MS3 stays below threshold, so the start-up draws no static current. `benches/startup.sp` now starts at every corner, and the plate current is within 1% before the 10 us ramp ends.
