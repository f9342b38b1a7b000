# Comparator: SR latch memory on the regeneration nodes

The first comparator drove the SR latch (two NAND gates) straight from the StrongARM outputs. With 1 mV at the input it decided the same way every strobe, whatever the sign, so it carried an offset of more than 1 mV toward its previous decision.

The cause is the latch's input capacitance, which depends on its state. The NAND input whose gate stack is fully on presents its whole channel capacitance, while the other presents little more than overlap, so the two regeneration nodes saw unequal loads that followed the last decision.

We now buffer `out_p` and `out_n` with one inverter each and feed a NOR SR latch from the inverters. Both inverters are in the same state before every decision, so the load is symmetric. After the change the comparator resolves +-1 mV and +-10 uV in alternating clocks at every corner (worst delay 3.2 ns at ss_cold for 10 uV).

The failure was shown by the scratch comparator bench (`cmp_tb.sp`: clockgen PH2, STBEN held high, input difference stepped +1 mV, -1 mV, +10 uV, -10 uV through 1 kOhm and 0.5 pF at VDD/2).
