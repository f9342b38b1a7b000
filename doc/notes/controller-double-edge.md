# Controller counted a phase edge twice

In the first co-simulation of the controller, its spin position ran one clock ahead of the
sequence, so the integrator was released one clock early. A trace of `pos` at every rising edge of
φ2 showed two edges at 8.011 us.

The cause was the input bridge. With `in_low` at 35% and `in_high` at 65% of VDD, a phase edge that
crosses the band over more than one time step is passed on as 0, then unknown, then 1, and Verilog
takes both 0 to x and x to 1 as rising edges.

The bridge now has one threshold at VDD/2 (`in_low = in_high`), so an edge is delivered once. Deck:
a controller-only deck with ideal phase sources, reset released at 2.7 us; the integrator now
opens at 11.01 us as the sequence gives.
