# Whole-channel run time and its levers

One 140 us whole-channel run of the first-cut circuits at tt and +10 mT took 988 CPU-seconds while five to eight other ngspice runs shared the machine. It accepted 48,048 timepoints, rejected 18,866 and needed 359,176 Newton iterations. About 250 of the 343 timepoints of each clock fall in the 40 ns after each clock edge, where the phases, the controls, the spin matrix and the comparator all switch. The quiet parts of the phases take about one point every 20 ns, which the 20 ns step limit sets.

Each lever was measured on a copy of that run with one change, beside the others (scratch runs in the run folder, first-cut circuits, the controller with ICH on the rising edge of phase 2):

| Change | CPU s | Accepted / rejected points | error_pct | DAC step (mV) |
|---|---|---|---|---|
| none | 988 | 48,048 / 18,866 | +0.234 | 39.09 |
| gear integration | 1538 | 85,808 / 34,224 | +0.742 | 39.11 |
| no step limit (ngspice then caps the step at the 2 ns print step) | 1285 | 104,270 / 18,095 | +0.438 | 39.03 |
| step limit 100 ns | 1027 | 44,661 / 19,012 | +5.700 | 37.64 |
| flag bridges (BS, BS_VALID, DONE, OVR, COUNT) removed | 930 | 47,888 / 18,826 | not measured, COUNT gone | |
| control bridges with 3 ns edges | 955 | 47,674 / 19,054 | +0.145 | 39.03 |
| xtrtol 5 in place of 3 | 629 | 33,411 / 11,435 | -1.410 | 39.34 |
| device bypass | 623 | 47,273 / 18,510 | -1.023 | 42.99 |

Only the bridge changes keep the figure, and they save 3 to 6%. Every change that saves more moves the code by 1 to 6% of full scale, so the run's own numerical error is not far below the conversion row's 1.5%. The step limit matters most: at 100 ns the DAC step reads 4% low, because the reference branch's charge transfer is integrated with too few points. We therefore keep reltol 1e-3, xtrtol 3 and the 20 ns limit, and take the CPU time out of the run lengths instead: `offset` now runs 2 bits after start-up (27 us) and `selftest` 8 bits (75 us).

The redesigned circuits (five adder cells in the subtractor, four signal cells in the integrator's reference branch) take 1447 CPU-seconds for the same run at tt, with about the same number of timepoints, so the cost per point grew with the device count. A whole `signoff run` then needs about eight such runs for `channel`, four of about half that length for `selftest` and twelve of a fifth for `offset`, which is well over the 200 CPU-minutes that CI allows. This stays open.
