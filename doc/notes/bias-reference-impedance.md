# bias: VCMI and VCMO sagged under the switched-capacitor load

The first references were 2 x 45 kOhm poly dividers with 80 pF of MIM each, sized for a 5 pF
capacitor connected 50 mV away. In the whole channel at tt, VCMI sat between 0.72 and 0.89 V
and VCMO between 0.72 and 0.89 V instead of 0.90 V, moving with the clock. The summing-node
resets of the adder and the subtractor and the amplifiers' switched-capacitor common-mode feedback
take charge from them every clock, far more than the integrator's 5 pF.

Both dividers are now 2 x 10 kOhm (90 uA each, 0.32 mW for the pair at 1.8 V), which keeps the
time constant with the 80 pF near 400 ns. With this divider VCMI held 0.90 V at once, while VCMO
still moved by 50 mV until the amplifiers' own common-mode fixes landed; in the run after those,
both stay within 5 mV of 0.90 V. Deck: the `channel` harness at tt, 10 mT, stopped at 16 us,
saving VCMI, VCMO and the amplifier outputs.
