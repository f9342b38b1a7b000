# OTA common-mode loop

The CMFB senses the outputs with caps and steers part of the first-stage load current through the mirror node `pg`, so its loop runs through both stages. In PH2 the summing nodes of the adder and subtractor float, and their common mode follows the outputs through C_f. The tail's output conductance then closes a second, positive common-mode loop (outputs, summing nodes, tail, first stage, outputs) whose gain is above one at low frequency.

With the CMFB made weak (a fifth of the load steered and a divide-by-10 cap divider on `cmc`), the subtractor's output common mode rang at about 4 MHz for the whole of PH2 and its differential output moved by 1.7 uV, so `sub_settle_ns` read 426 ns at tt. The stability deck then gave 30 degrees for that loop.

The fixes were: half of the load current steered by the CMFB with a divider of 3 to 5 (more CMFB gain against the tail), longer tails, and a cap C_bg from every bottom plate to VSS (2 pF on the adder, 10 pF on the subtractor). C_bg holds the bottom plates, and so the summing nodes, near the plate common mode in PH2. It carries no differential charge and adds only plate load. The common-mode ringing is gone in `benches/settling.sp` and the adder and subtractor loops read 57 and 77 degrees at tt in `benches/stability.sp`. The integrator OTA in its hold phase, where the summing nodes have only C_I, is still short: 38 degrees at tt and 31 at ss_hot. Longer tails and a smaller CMFB divider helped by a few degrees each and no further.

The positive loop is still above one with the CMFB frozen, so `benches/stability.sp` takes the CMFB return ratio against a plant that latches on its own. It prints the angle between T and -1 at the unity crossing and a note for each such loop.
