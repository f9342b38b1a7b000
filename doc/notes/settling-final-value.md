# Settling final value

The first settling bench read its final value 1 ns before PH2E fell, so a slow tail was judged against itself. The bench now holds PH2 for 5 us after the step (the bench clock stays low after its last pulse) and takes the final value at the end of that hold. Up to the end of the phase under test the held run is the clocked circuit, so one transient gives the settling time, the error at 450 ns and the final value.

With the step after four clocks, the figures depended on how the run started. At tt the run that started from ngspice's transient operating point read 186.8 ns (adder) and 403.8 ns (subtractor) with a final adder output of 5.077 mV, and the same deck with the clock starting high read 172.8 ns, 240.6 ns and 4.963 mV. The amplifiers' common mode and the bias references were still settling from the start. With the step after sixteen clocks both starts agree at tt: 157.4 ns and 246.6 ns against 157.4 ns and 246.7 ns, with final adder outputs 0.014% apart. That was the bench on earlier amplifiers.

The clock starts high because the operating point then converges by gmin stepping. Starting in PH2, ngspice fell back to its transient operating point, which at ff_cold had not finished after 4.7 CPU-minutes.

On the four-clock version at ss_hot the bench read 1305 ns for the adder and 1364 ns for the subtractor, with errors of -0.068% and -0.172% at 450 ns, where the first cut's bench had read 256 ns and 460 ns. Note also that `meas ... find v(addp,addn)` fails in ngspice with "no such vector", so the differential output is a `let` vector first.

With the planted fault of `tests/faults/adder_ota_cc.patch` (12 pF Miller capacitors in `ota_add`) applied to a scratch copy of the netlist, the bench reads 1321 ns for the adder and an error of -8.35% at 450 ns at tt, so the row catches it.

On the present amplifiers the step comes after eight clocks. Against sixteen, the adder read 202.08 ns against 202.12 ns at tt and 280.18 ns against 280.08 ns at ss_hot, the subtractor 317.95 ns against 317.94 ns and 440.10 ns against 440.16 ns, and the final adder outputs agree within 0.006%. The run takes about half the Newton iterations (schematic, `signoff sim signoff/ranzo.toml settling` at tt and ss_hot on the circuits of commit 6918ee1).
