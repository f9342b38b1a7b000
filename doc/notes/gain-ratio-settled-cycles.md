# Gain ratio on settled cycles

The gain ratio bench drives the two bench plates through `plate_source` and `spin_matrix` with the spin and chop controls stepping once a clock, and takes each gain from the chop-signed outputs of whole spinning cycles at two fields. Two effects of the present circuits shaped its timing.

The operating point of the chain does not converge (ngspice falls back to its transient operating point), and the run starts with the amplifier outputs near 10 mV. In a scratch run at tt the adder's output common mode reached 0.835 V at 4.5 us and 0.907 V at 8.5 us, and VCMI came down from 1.001 V at 1.5 us to 0.905 V at 8.5 us. With two clocks of warm-up the gains therefore depended on the start and not on the circuit: 127.06 and 125.03 uV/mT (ratio 1.01625) at reltol 1e-6, against 121.59 and 118.67 uV/mT (ratio 1.02461) at reltol 1e-5 and 1.02460 at 1e-4, whose starts were alike. Tolerance alone moved the ratio by less than 1e-5, so the bench runs at the project's reltol of 1e-4 with 5 ns steps at most (2 ns gave the same gains to 0.002% and took 20% longer).

A sample also keeps about 1% of the sample before it. With field B right after field A, the first adder sample of the next A cycle read 61 uV off its settled value out of a 5 mV step, and the gain from the A cycles before and after the B cycle moved by 0.16% (adder) and 0.45% (subtractor). Each measured cycle now follows a whole cycle at its own field.

On earlier circuits, with eight warm-up clocks the first A cycle still read 0.43% below the last one at tt (2.497 against 2.508 mV demodulated), so the bench warms up for 16 clocks and measures A, B and A again, with a cycle at the new field before each. At tt the gains from the two A cycles then agree within 0.007%. The gain is the mean of the two, which takes out a drift that is linear in time, and the bench fails when they differ by more than 0.1%. A first limit of 0.05% failed at ss_hot, where the adder's two gains differed by 0.074%.

On the present circuits, 8 warm-up clocks are enough. With the clock starting high and the cycles at clocks 8, 16 and 24, the run at tt gave the same gains to 0.01% (133.30 and 133.15 uV/mT) with drifts of -0.004%, against -0.006% and -0.007% after 16 clocks. At ss_hot the deviation read +0.0903% against +0.0900% and the drifts -0.004% against -0.015% and -0.017%. The run is 28 clocks long and needs 21% fewer Newton iterations (schematic, `signoff sim signoff/ranzo.toml gain_ratio` at tt and ss_hot on the circuits of commit 6918ee1).
