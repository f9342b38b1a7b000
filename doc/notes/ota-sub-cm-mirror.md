# ota_sub: common-mode mirror pole inside the loop

The CMFB of both amplifier OTAs steers half of the tail through a PMOS mirror from the node `pg`. In the first sizing of `ota_sub` the steered half (600 uA) was 30 copies of W=80 L=1 at the density of the fixed half. Their gates loaded `pg` so heavily that the mirror pole sat near the common-mode crossover, and the common-mode loop read 38.7 degrees at tt and 41.6 degrees at ss_hot.

The steered half is now a short mirror (W=20 L=0.5 copies of a W=20 L=0.5 diode at 20 uA each), with about a tenth of the gate area. The common-mode loop of the same deck read 84 degrees at tt. The tail headroom allows the higher density because the input pair's body is tied to its source.

The deck was the scratch AC bench `ac_ota_sub_tt_amp.sp` (and `_ss_hot_`) in the run folder: `bias`, the OTA in an ideal amplify-phase network (82.5 pF to the park level, 5 pF feedback, 5 pF load per side), with the loop opened at the gate of `xm_cm_sense`.
