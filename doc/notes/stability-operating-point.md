# Stability operating point

The stability bench opens each OTA loop at a probe in the real block netlist, with the clock phases held. Held, the switched-capacitor common-mode feedback has no DC path, so every node is pinned by a 1 TH inductor to its voltage from a clocked run of the same circuit. The inductors are open above a few hertz.

The first version ran six clocks and then held PH2 and PH1 for 1.5 us each before taking the node voltages. At tt the integrator OTA's outputs sat at 0.028 V at the end of the PH2 hold and at 1.800 V at the end of the PH1 hold, against a VCMO of 0.899 V. The integrator had not left its start-up rail (its outputs stayed near 7 mV from power-up to about 7 us), and in the long PH1 hold its floating summing nodes let the common mode run to the other rail. A long hold is not a state the circuit ever sees, so the bench now takes each phase 20 ns before the CLK edge that ends it, in a clocked run of 12 clocks, and refuses an output common mode more than 0.1 V from VCMO.

On the present integrator that check still fails at tt: the outputs are at 1.16 V after 11.5 us of clocking, so no margin is printed.
