# plate_source: cascode gate below VSS at ss_cold

The first cascode was a copy of the mirror density (W=200 L=1). At ss_cold its VSG at 250 uA is 1.38 V with the body at VDD, so a mirror VDS of 0.35 V would have needed VBPC near -0.1 V.

We made the cascode a wide low-density device (W=800 L=0.25, VSG near 1.1 V at ss_cold) and set VBPC with a 1/25 replica in `bias` behind a poly drop that tracks the reference. VBPC is then 0.21 V at ss_cold and about 0.5 V elsewhere, and both devices keep more than 150 mV above VDSAT with 4.1 kOhm of load.

The mirror itself uses 26 copies of the W=8 L=1 VBP diode. A single W=200 device read 11% low because of its narrower-width threshold, and 25 copies read 3% low because the mirror's VDS is 0.35 V against the diode's 1.2 V.

The deck was a DC operating point of `bias` with one `plate_source` into 4.1 kOhm at tt, ss_cold, ss_hot and ff_cold.
