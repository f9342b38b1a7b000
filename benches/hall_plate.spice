* Hall plate bench model: bridge, contacts, Hall EMF, junction capacitance
* Hall coefficient S_I = G r_H / (q N_D t) with G = 0.9, r_H = 1.2 (+0.1 %/C from 27 C),
* N_D = 2e17 cm^-3, t = 0.5 um, giving 67.4 V/(A T). The Hall EMF sits in series with the
* contacts: each pair of opposite contacts sees S_I * B times the current through the other pair.
* sens scales S_I (plate-to-plate mismatch), offset_mt unbalances the a-b arm for that much offset
* at any bias current, because a bridge offset scales with current as the Hall voltage does.

.subckt hall_plate A B C D BFIELD sens=1 offset_mt=10
.param hall_si = {0.9 * 1.2 / (1.602176634e-19 * 2e23 * 0.5e-6)}
.param arm_delta = {4 * offset_mt * 1e-3 * hall_si}

* Hall EMF, field in mT on BFIELD
BA A A1 V = {-0.5e-3 * sens * hall_si} * (1 + 1e-3 * (temper - 27)) * v(BFIELD) * 0.5 * (i(VSB) - i(VSD))
BB B B1 V = {0.5e-3 * sens * hall_si} * (1 + 1e-3 * (temper - 27)) * v(BFIELD) * 0.5 * (i(VSA) - i(VSC))
BC C C1 V = {0.5e-3 * sens * hall_si} * (1 + 1e-3 * (temper - 27)) * v(BFIELD) * 0.5 * (i(VSB) - i(VSD))
BD D D1 V = {-0.5e-3 * sens * hall_si} * (1 + 1e-3 * (temper - 27)) * v(BFIELD) * 0.5 * (i(VSA) - i(VSC))

* contact current sense
VSA A1 A2 0
VSB B1 B2 0
VSC C1 C2 0
VSD D1 D2 0

* contacts
RCA A2 na 1k
RCB B2 nb 1k
RCC C2 nc 1k
RCD D2 nd 1k

* bridge, one arm unbalanced
RAB na nb {2k + arm_delta}
RBC nb nc 2k
RCD2 nc nd 2k
RDA nd na 2k

* contact junctions to substrate
CJA A 0 0.5p
CJB B 0 0.5p
CJC C 0 0.5p
CJD D 0 0.5p
.ends hall_plate
