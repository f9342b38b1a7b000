# Adder layout: vbt beside a clock line

After the OTA took its first-stage loads and its CMFB reference from the tail diode (`vbt`), the first extraction of the redrawn adder settled in 483.8 ns at ss_cold against 450, and ff_cold gave no figure because its operating point came only from the transient fallback (`signoff run signoff/adder.toml -j 2` at commit 01806c4). The schematic settles in 210.6 ns at ss_cold, and the same extracted netlist with every wiring capacitor removed in 211.8 ns, so the loss was in the wiring. The couplings of the sensitive nets had hardly changed from the previous layout.

What had changed is what hangs on vbt. Its track in the PMOS channel runs beside `trb`, with 21.6 fF between them. Before, a PH1 edge on `trb` only moved the tail. Now it also moves the load current through `vld` and the CMFB reference, and both recover slowly.

vbt now runs between VSS shields like VBN and VBP, with its own spine line. The extracted adder then settles in 418.8 ns at ss_cold in a KLU run of the bench deck. The settling bench also runs on KLU now, as the whole-pair bench does, and finds the ff_cold operating point by dynamic gmin stepping. The figures of the signed-off layout are in doc/adder_layout.rst.
