# Whole-channel measurement stopped on a repeated time stamp

In the CI run of commit c62e00b both `channel` runs at ss_hot finished their 140 us, but the measurement printed no figure: `conversion.py` stopped with "time does not increase". Row 44,549 of the +10 mT run's `conversion.dat` (46,441 rows) repeats the time 134.002 us of the row before it. The two points differ by at most 20 nV on any node and 5 uA in the supply current, so ngspice had taken two points closer together than the digits that `wrdata` prints, at a clock breakpoint. The measurement treated that as a garbled file.

The measurement now keeps the later of two points that print the same time, which is the state after the breakpoint's event, and still fails where time goes back. Its tests plant both cases. Read with the new measurement, the same two files of that CI run give -0.208% and +0.244% of full scale at +10 and -10 mT, with a DAC step of 39.587 mV and a least edge margin of 11.9 ns (schematic, ss_hot).
