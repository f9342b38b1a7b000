* Reference coil segment bench model: 2 Ohm, 2 nH, 0.2 mT/mA onto its plate
* BFIELD = BEXT + sense * 0.2 mT/mA * I(P -> N); the two plates' segments use opposite senses.

.subckt coil_segment P N BEXT BFIELD sense=1
RW P n1 2
LW n1 n2 2n
VS n2 N 0
BF BFIELD 0 V = v(BEXT) + {sense * 200} * i(VS)
.ends coil_segment
