* Whole-channel harness: supply, clock, reset, coil current, two bench plates and coil segments
* Expects .param test_mode sens1 sens2 offset1_mt offset2_mt icoil_ma and a field node bext in mT.
* The coil current rises with reset held, after the supply, so the H-bridges carry it on their
* reset diagonal. The first bit after reset is dropped by the controller, so 128 live clocks run
* from 11 us to 139 us.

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
