# Adder and subtractor OTAs lose their common mode at ss, -40 C, low R and C

At the crossing of ss devices, 1.62 V and -40 C with low resistors and capacitors (`make crossings`, schematic, commit bc7f1e7), the clocked stability run found both adder outputs at 1.10 V against a VCMO of 0.64 V, and `settling` and `gain_ratio` failed there too. The sign-off corner ss_cold, with high R and C, works.

With low resistors the bias currents rise by about a quarter. Inside `ota_add` the common-mode reference diode (`xm_cm_ref`, lvt NMOS) sat at 0.91 V and the sensed level `cmc` at 0.99 V, so the loop drove the steered half of the tail fully on (`pg` at 0.39 V). The tail node was at 1.42 V, 0.2 V below VDD, and the first-stage outputs at 0.61 V, too low for the lvt output devices to sink the output-stage current, so both outputs rose.

The cause is not pinned down and no fix is made yet. The first suspects are the tail's headroom at 1.62 V and -40 C and the first-stage load currents, which scale with the resistors while the output stage's drive does not. It stands in `signoff/pending` as `crossing_ss_cold_low_rc`.
