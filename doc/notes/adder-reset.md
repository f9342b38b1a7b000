# Adder reset phase

The first reset closed C_f with a switch from each summing node to its output while the summing node was held at VCMI. At power-up the OTA outputs sat near a rail and pulled VCMI down through the two switches. The input pair then lost its tail headroom and the whole channel stayed latched with the outputs low. The same scheme also let C_f keep the output difference that the open-loop OTA made in PH1, so the amplified step came out near zero instead of 8 times the input.

In PH1 we now short the two outputs together and park the output plate of each C_f on VCMO, while the summing nodes go to VCMI as before. The charge on C_f no longer depends on what the OTA does in PH1, and the OTA never drives VCMI. The deck that showed both faults was the first cut of `benches/settling.sp` at tt, run standalone from the run folder.

The subtractor has the same switches scaled by 5 and got the same fix.
