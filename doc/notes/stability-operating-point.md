# Stability operating point

The stability bench opens each OTA loop at a probe with the clock phases held. Held, the switched-capacitor common-mode feedback has no DC path, so every node is pinned by a 1 TH inductor to its voltage from a clocked run of the same circuit. The inductors are open above a few hertz.

The first version ran six clocks and then held PH2 and PH1 for 1.5 us each before taking the node voltages. At tt the integrator OTA's outputs sat at 0.028 V at the end of the PH2 hold and at 1.800 V at the end of the PH1 hold, against a VCMO of 0.899 V. The integrator had not left its start-up rail (its outputs stayed near 7 mV from power-up to about 7 us), and in the long PH1 hold its floating summing nodes let the common mode run to the other rail. A long hold is a state the circuit never sees, so the bench now takes each phase 20 ns before the CLK edge that ends it, in a clocked run, and refuses an output common mode more than 0.1 V from VCMO. After 12 clocks the present integrator's outputs were still at 1.16 V at tt, so the run has 20 clocks, where they reach 0.909 V.

The first probe sat at the OTA instance's output port. The common-mode feedback of our OTAs senses the outputs inside the OTA subcircuit, so that probe left the CMFB loop closed. In a 24-clock trial at tt the adder's common-mode loop gain read about -200 dB in PH1, and the subtractor's OTA outputs took the injected common-mode current at about 11 Ohm. The probe now sits inside a copy of the OTA, between its output stage (the transistors from the output to a supply, with their Miller capacitors) and the output node, which carries the CMFB sense, the switches and the block. It breaks the CMFB loop and the loops through the block together.

Run from `signoff sim` on the first-cut circuits, the bench took 5.3 CPU-minutes at tt with the default solver and 1 ns steps, and 1.4 CPU-minutes with KLU and 5 ns steps (20 ns at most) in the clocked run, with the same margins to 0.1 degree.
