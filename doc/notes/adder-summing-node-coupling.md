# Adder layout: summing nodes coupled to moving neighbours

The first extracted adder failed the settling bench's own checks at tt although LVS matched. The held output read 7.153 mV where the schematic gives 5.373 mV, and it still moved by 0.134 uV between 4 us and 5 us, so the bench printed no `settle_ns`. The runs were `signoff sim signoff/adder.toml settling --corner tt` on the extracted and on the schematic adder (`--schematic`), working copy before the first layout commit.

The channel tracks were sorted by name, which put XP beside the b1n track in every capacitor row. The extraction gave 122 fF from b1n to XP against 3 fF from b1p to XN. When the bottom plates are joined and parked at the start of PH2 their common mode steps, and that step reached one summing node only. A slow drift of the park node reached it the same way. Two more offenders were found by the same coupling table: the g_rst gate line ran beside the XN column of the reset strip (1.31 fF against 0.28 fF on XP, which left 6.758 mV), and ch_n ran beside XP for 19 fF. CH changes at the start of PH2, so in the channel that line would have kicked XP by about 34 fC while the OTA amplifies.

Every XN, XP, OUTP and OUTN track and spine line now runs between VSS shields, and the reset strip is drawn VCMI, XN, VCMI, XP, VCMI, so the gate line sits beside VCMI. With that the coupling from any switched net to XN and XP matched within 0.03 fF and the held output read 5.480 mV with 371 ns of settling at tt.
