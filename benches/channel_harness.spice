* Whole-channel harness: supply, clock, reset, coil current, two bench plates and coil segments
* Expects .param test_mode sens1 sens2 offset1_mt offset2_mt icoil_ma and a field node bext in mT.
* The coil current rises with reset held, after the supply, so the H-bridges carry it on their
* reset diagonal. The first bit after reset is dropped by the controller, so 128 live clocks run
* from 11 us to 139 us.

* Whole-channel runs take reltol 1e-3 and KLU, and their decks set xtrtol to 3, because ngspice
* otherwise drops trtol to 1 for the controller's XSPICE devices and a run takes about twice as
* long. At 7 the comparator latch could jump to its other state across a long step.
* KLU keeps the pivot order of its first factorization, and at ss_hot some of those pivots went
* bad: Newton failed every few ns and a run took 16 times as long. pivrel 0.1 makes it pivot on
* entries that stay usable.
.option reltol=1e-3 klu pivrel=0.1

* blocks and bench models
.include circuits/bias.spice
.include circuits/clockgen.spice
.include circuits/plate_source.spice
.include circuits/spin_matrix.spice
.include circuits/hbridge.spice
.include circuits/ota_add.spice
.include circuits/ota_sub.spice
.include circuits/ota_int.spice
.include circuits/adder.spice
.include circuits/subtractor.spice
.include circuits/integrator.spice
.include circuits/comparator.spice
.include circuits/ranzo.spice
.include benches/hall_plate.spice
.include benches/coil.spice
.model ranzo_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ranzo_ctrl.vvp"]

* supply
VSUPPLY vdd 0 pwl(0 0 1u {vdd})

* clock, 1 MHz with 2 ns edges through 50 Ohm
VCLK clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
RCLK clk_src clk 50

* static inputs through 1 kOhm
VRST rst_src 0 pwl(0 0 2.7u 0 2.702u {vdd})
RRST rst_src rst_n 1k
VTEST test_src 0 {test_mode * vdd}
RTEST test_src test 1k
VWSEL wsel_src 0 0
RWSEL1 wsel_src wsel1 1k
RWSEL0 wsel_src wsel0 1k

* coil current, 25 mA from 1.5 us
ICOIL 0 icoil pwl(0 0 1.5u 0 2.5u {icoil_ma * 1m})

* plates and their coil segments, wound in opposite senses
XPLATE1 p1a p1b p1c p1d bfield1 hall_plate sens={sens1} offset_mt={offset1_mt}
XPLATE2 p2a p2b p2c p2d bfield2 hall_plate sens={sens2} offset_mt={offset2_mt}
XCOIL1 c1a c1b bext bfield1 coil_segment sense=1
XCOIL2 c2a c2b bext bfield2 coil_segment sense=-1

* channel
XDUT vdd 0 clk rst_n test wsel1 wsel0 p1a p1b p1c p1d p2a p2b p2c p2d icoil c1a c1b c2a c2b
+ bs bs_valid done ovr count13 count12 count11 count10 count9 count8 count7 count6 count5 count4
+ count3 count2 count1 count0 ranzo

* nodes the conversion measurement reads
.save v(vdd) i(vsupply) v(xdut.ph2) v(xdut.stben) v(xdut.irst) v(xdut.d) v(xdut.intp) v(xdut.intn)
+ v(rst_n) v(xdut.ph1) v(xdut.ph1e) v(xdut.ph2e) v(xdut.s0) v(xdut.s90) v(xdut.s180) v(xdut.s270)
+ v(xdut.ch) v(xdut.ss) v(xdut.sr) v(xdut.ich) v(xdut.pol) v(xdut.byp)
+ v(bext) v(done) v(count13) v(count12) v(count11) v(count10) v(count9) v(count8) v(count7)
+ v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
+ v(bs) v(xdut.xcmp.armed) v(xdut.xcmp.closed)
