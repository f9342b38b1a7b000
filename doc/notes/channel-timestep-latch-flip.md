# Whole channel: comparator latch flipped by a loose time step

The first whole-channel runs set `xtrtol` to 7, because ngspice otherwise lowers trtol to 1 for
the controller's XSPICE devices and a 139 us run takes about 35 minutes. In those runs the
comparator's D changed twice in some strobes: once at the rising edge of the strobe, with the
right sign, and again about 4 ns before the strobe fell, with the wrong one. A trace of the
regeneration nodes showed `out_p` and `out_n` swapping within one time step while the strobe
was still high and the inputs stood still.

The same 28 us stretch with `xtrtol` at 1 or 3 shows D changing only at strobes, so the swap is a
Newton solution jumping to the latch's other stable state across a long step, not a circuit
event. The comparator bench with 0.1 ns steps never showed it.

The whole-channel decks now set `xtrtol` to 3. A 28 us stretch took 130 s against 66 s at 7 and
223 s at 1 (two runs sharing the machine). Deck: a copy of the `channel` run at tt, 10 mT,
stopped at 28 us, saving the comparator's inner nodes.
