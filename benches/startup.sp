Ranzo start-up: bias from supply ramps of 10, 1 and 0.1 us, plate currents, coil node against VDD

.include circuits/bias.spice
.include circuits/plate_source.spice
.include circuits/hbridge.spice
.include benches/hall_plate.spice
.include benches/coil.spice

.param ramp_us=10

* supply ramp
VSUP vdd_source 0 pwl(0 0 {ramp_us * 1e-6} {vdd})
RSUP vdd_source VDD 0.5
VGND VSS 0 0

* bias and its plate loads
XBIAS VDD VSS VBN VBP VBPC VCMI VCMO bias
XSRC1 VDD VBP VBPC ISRC1 plate_source
XSRC2 VDD VBP VBPC ISRC2 plate_source
VPLATE1 ISRC1 P1A 0
XPLATE1 P1A P1B VSS P1D BPLATE1 hall_plate
XPLATE2 ISRC2 P2B VSS P2D BPLATE2 hall_plate

* coil path in reset: POL high, BYP low
VPOL pol_source 0 pwl(0 0 {ramp_us * 1e-6} {vdd})
RPOL pol_source POL 1k
VBYP byp_source 0 0
RBYP byp_source BYP 1k
XHB1 ICOIL HBMID C1A C1B POL VSS VDD VSS hbridge
XHB2 HBMID VSS C2A C2B POL BYP VDD VSS hbridge
VBEXT BEXT 0 0
XCOIL1 C1A C1B BEXT BPLATE1 coil_segment sense=1
XCOIL2 C2A C2B BEXT BPLATE2 coil_segment sense=-1

* coil current, 2 us after the supply is up
ICOIL 0 ICOIL pwl(0 0 {ramp_us * 1e-6 + 2e-6} 0 {ramp_us * 1e-6 + 3e-6} 25m)

* Each ramp is followed by 10 us; benches/startup.py reads the three files and must be given the
* same ramps.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(VPLATE1) v(VDD) v(ICOIL)
foreach ramp 10 1 0.1
  alterparam ramp_us = $ramp
  reset
  let stop = ($ramp + 10) * 1e-6
  tran 5n $&stop
  wrdata startup_ramp_$ramp i(VPLATE1) v(VDD) v(ICOIL)
end
.endc
.end
