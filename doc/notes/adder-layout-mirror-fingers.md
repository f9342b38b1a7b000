# Adder layout: mirror fingers narrower than their reference

The first extracted adder stayed latched with its outputs near 1.3 V at ss_cold (1.62 V, -40 C), where the schematic settles in 202 ns. The held output was 61.6 mV and still moving by 10 mV a microsecond, so the bench printed no figure (`signoff sim signoff/adder.toml settling --corner ss_cold,ff_cold -j 1` after commit 486e5c6, extracted; the schematic figure is from the same command with `--schematic`).

The layout had drawn the VBP mirrors (`xm_src_*`, `xm_ld_src`, `xm_cm_ref_src`) as 4 um fingers, while the reference diode in `bias` is one 8 um device. The kit's models are not linear in W. At ss, -40 C and the VBP of that corner, two 4 um fingers carry 10.42 uA against 8.92 uA for one 8 um device, which is 17% more. The output stage then sourced more than its lvt NMOS could sink with the first-stage output near 0.6 V, and the first-stage loads, fed from `xm_ld_src`, sank more than the pair gave them. Wider fingers of the other devices move by less than 2% (a W = 20 lvt NMOS against W = 80, and 14 um against 56 um load fingers at L = 8).

Every VBP copy now has the width of the schematic device it copies: 8 um fingers for `xm_src_*` and `xm_ld_src`, and one 16 um finger for `xm_cm_ref_src`. Parallel copies that mirror each other (the tail and its diode, the steered tail and its mirror) keep a common finger width, so their ratio holds. The first-stage loads stay at 14 um fingers and the output devices at 20 um, because wider fingers put the middle of the diffusion more than 15 um from a tap. Their 1.9% and 0.9% are taken up by the common-mode loop.
