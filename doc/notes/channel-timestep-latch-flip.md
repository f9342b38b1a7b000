# Whole channel: comparator latch flipped by a loose time step

The first whole-channel runs set `xtrtol` to 7, because ngspice otherwise lowers trtol to 1 for
the controller's XSPICE devices and a 139 us run takes about 35 minutes. In those runs the
comparator's D changed twice in some strobes: once at the rising edge of the strobe, with the
right sign, and again about 4 ns before the strobe fell, with the wrong one. A trace of the
regeneration nodes showed `out_p` and `out_n` swapping within one time step while the strobe
was still high and the inputs stood still.

The same stretch with tight settings shows no such swap. With `xtrtol` at 1 and reltol at 1e-4,
the `channel` run at tt and -10 mT, stopped at 52 us, changes D only at strobes, and every
decision has the sign of the residue before it. The swap is therefore a Newton solution jumping
to the latch's other stable state across a long step, not a circuit event. The comparator bench
with 0.1 ns steps never showed it either.

The whole-channel decks now set `xtrtol` to 3, which makes the swap rare but not absent: the
`channel` runs at tt showed one at +10 mT and two at -10 mT in 16 strobes. A swapped decision is
still the one the integrator used for the whole bit, so the conversion measurement reads each
decision in the first integration of its bit, as the controller captures it, and count plus
residue stays exact. The controller's COUNT agrees with those decisions in both runs. The cost
of tight settings (about 18 minutes for one 139 us run) is left for the corner work.
