# Noise bench operating point

The noise bench holds the adder and the subtractor in their amplify phase for `.noise`. Held, the summing nodes, the joined bottom plates, the park reservoirs and the CMFB nodes have no DC path, so the first deck tied each of them through 1 TH to a value from hand-written rules (summing nodes at VCMI, bottom plates at the plate common mode, the CMFB node from VBN), named by inner paths such as `XADD.x_ota.cmc`. After the amplifiers were rebuilt from `sc_cell` units with a park reservoir, and the OTAs' CMFB came to rest at their own `cmref`, those rules no longer described the circuit. Run at tt on the new circuits, the old deck put the amplifier outputs at 0.654 V (adder) and 0.656 V (subtractor), where the clocked bench finds VCMO at 0.564 V, and stopped at its own check.

The bench (`benches/noise_bench.py`) now runs bias, clockgen, the plate source impedance, both amplifiers and the integrator's tracking loads with the clock for 16 clocks, takes every node 20 ns before the end of the last amplify phase, and pins the held circuit there with the functions of the stability bench. It refuses an output common mode more than 0.1 V from VCMO, a summing-node common mode more than 0.1 V from VCMI, and an output common mode that moved more than 5 mV over the last clock. At tt it found the outputs at 0.598 V (adder) and 0.602 V (subtractor) against VCMO at 0.564 V, and the summing nodes at 0.469 V and 0.471 V against VCMI at 0.472 V.

The kT/C terms assumed that the summing node carries only 2 C_a + C_f (17 pF on the adder, 85 pF on the subtractor). The OTA input pairs add to that, and the charge frozen when the reset opens is kT times the whole nodal capacitance. The bench therefore holds the same circuit in the sampling phase, pinned 40 ns before the end of PH1, and reads each summing node's capacitance from a differential AC injection at 100 kHz. At tt it reads 21.9 pF on the adder and 94.5 pF on the subtractor, which raises the adder's sampling term by 29% over the capacitor-only figure. The park reservoir is reset to VCMO and shared by all four bottom plates of a cell, so its kT/C is common mode and is not counted.
