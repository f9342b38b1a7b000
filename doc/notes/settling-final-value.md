# Settling final value

The first settling bench read its final value 1 ns before PH2E fell, so a slow tail was judged against itself. The bench now holds PH2 for 5 us after the step (the bench clock stops low after its fourth pulse) and takes the final value at the end of that hold. Up to the end of the phase under test the held run is the clocked circuit, so one transient gives the settling time, the error at 450 ns and the final value.

On the present adder at ss_hot (`benches/settling.sp`), the new bench reads 1305 ns for the adder and 1364 ns for the subtractor, with errors of -0.068% and -0.172% at 450 ns. The old bench had read 256 ns and 460 ns there. At tt it reads 187 ns and 405 ns.

A two-run version (a clocked run for the error at 450 ns, then the held run) took 3.5 CPU-minutes at tt because both runs carried the warm-up. The single held run with a 2 ns step limit takes 70 s. Note also that `meas ... find v(addp,addn)` fails in ngspice with "no such vector", so the differential output is a `let` vector first.
