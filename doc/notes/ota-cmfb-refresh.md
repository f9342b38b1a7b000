# OTA common-mode feedback: slow recovery from a wrong start

The switched-capacitor CMFB leaves `cmc` without a DC path, and the operating point at t = 0 came up with both outputs of `ota_add` at VDD and `cmc` at 0.08 V, below its rest level (0.86 V). The steered half of the tail is then off, the loads win over the fixed half, and the first stage holds the outputs high. Only the refresh caps can move `cmc` out of that state. With 0.2 pF refresh caps beside 0.2 pF sense caps and 1 pF from `cmc` to VSS, each refresh raised `cmc` by about 0.2 V, the outputs stayed at 1.8 V until about 4 us and were still at 1.03 V at 5.95 us. While they were high, the summing nodes carried the error into VCMI through the PH1 reset, and the first settling run read VCMI at 0.566 V on average, with 72 mV peak to peak, against 0.453 V.

The refresh caps are now 1 pF, five times the sense caps, and `cmc` has 0.6 pF to VSS. The first refresh lifts `cmc` past its rest level, the outputs leave VDD within a clock, and they were at 0.64 V at 5.95 us in the same deck. The common-mode loop keeps 73 degrees in PH1 and 78 degrees in PH2 at tt with the larger caps.

The decks were the scratch settling deck at tt (`dbg.sp` from `gen/settle.py`, reltol 1e-4, 6 us from the operating point) and the AC bench for the margins, both in the run folder.
