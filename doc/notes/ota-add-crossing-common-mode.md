# Adder and subtractor OTAs lose their common mode at ss, -40 C, low R and C

At the crossing of ss devices, 1.62 V and -40 C with low resistors and capacitors (`make crossings`, schematic, commit bc7f1e7), the clocked stability run found both adder outputs at 1.10 V against a VCMO of 0.64 V, and `settling` and `gain_ratio` failed there too. The sign-off corner ss_cold, with high R and C, works.

## Cause

Two things added up, both found from the operating point of `ota_add` inside the stability bench's clocked run at that crossing.

The switched-capacitor CMFB could not reach its sense node. The reference diode `xm_cm_ref` sits at 0.91 V there, and the sense node `cmc` near it. The lvt NMOS switches that join the refresh capacitors to `cmc` in PH1 and to `cmref` in PH2 see 0.7 V of gate drive less a large body effect, so they stayed off. The refresh capacitors kept their old charge (1.30 V on `sb_p` against 0.97 V on `cmc`) and the loop had no correction to give.

The current balance also leaned on the loop. The first-stage loads copied a 10 uA reference from VBP through a diode of W = 4 um, while the fixed half of the tail copied VBN through its own diode. The narrow diode falls in another model bin than the W = 56 um loads, so the loads ran 4.7% strong at tt and 7.4% strong at ss, -40 C, and with low resistors the VBP currents rose more than the VBN ones. The steered half of the tail had to carry 40% more than at rest (194 uA against 140 uA), which the sense device could give only with `cmc` 65 mV above `cmref`.

## Fix

- The sense-side switches (`xm_tr_cp`, `xm_tr_cn`, `xm_rf_bp`, `xm_rf_bn`) have a PMOS beside them, driven by `trb` and by a new local buffer `rfb`.
- The load reference and the CMFB reference copy the tail's own diode (`vbt`) instead of VBP, so the loads, the fixed half and the reference move together whichever way the bias currents split.
- The load diode is W = 8 um at 20 uA, in the loads' own model bin: its mirror ratio is 7.01 at tt and 7.07 at ss, -40 C, for 7 nominal.

The same changes went into `ota_sub`, which has the same common-mode loop.

## Result

| Run (schematic, `stability`) | Adder output CM | Subtractor output CM | VCMO | Adder CM margin |
|---|---|---|---|---|
| tt, before | | | | 71.8 deg |
| tt, after | 0.563 V | 0.565 V | 0.563 V | 72.3 deg |
| ss_cold_low_rc, before | 1.05 V | | 0.674 V | no operating point |
| ss_cold_low_rc, after | 0.628 V | 0.631 V | about 0.64 V | 77.1 deg |

The runs after the fix are `signoff sim signoff/ranzo.toml stability --corner tt` and `signoff sim build/crossings.toml stability --corner ss_cold_low_rc` on the circuits of the commit that made the fix.
