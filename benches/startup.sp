Ranzo start-up: bias from a supply ramp, plate currents, coil node against VDD

.include circuits/bias.spice
.include circuits/plate_source.spice
.include circuits/hbridge.spice
.include benches/hall_plate.spice
.include benches/coil.spice

* supply ramp, 10 us
VSUP vdd_source 0 pwl(0 0 10u {vdd})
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
VPOL pol_source 0 pwl(0 0 10u {vdd})
RPOL pol_source POL 1k
VBYP byp_source 0 0
RBYP byp_source BYP 1k
XHB1 ICOIL HBMID C1A C1B POL VSS VDD VSS hbridge
XHB2 HBMID VSS C2A C2B POL BYP VDD VSS hbridge
VBEXT BEXT 0 0
XCOIL1 C1A C1B BEXT BPLATE1 coil_segment sense=1
XCOIL2 C2A C2B BEXT BPLATE2 coil_segment sense=-1

* coil current, 2 us after the supply is up
ICOIL 0 ICOIL pwl(0 0 12u 0 13u 25m)

.control
set num_threads=1
save i(VPLATE1) v(VDD) v(ICOIL)
tran 5n 20u

* plate current settling after the ramp ends at 10 us
let iplate = i(VPLATE1)
meas tran iplate_final avg iplate from=19u to=20u
if iplate_final < 125e-6
  echo "startup: plate current is $&iplate_final A at the end, the bias did not start"
  quit 1
end
* The current starts at zero, so a run with no sample outside the 1% band measured nothing.
* A current that settles before the ramp ends counts as zero settling time.
let band = 0.01 * iplate_final
let outside = time * (abs(iplate - iplate_final) gt band)
let t_last = vecmax(outside)
if t_last <= 0
  echo "startup: no sample outside the 1% band, settling not measured"
  quit 1
end
echo "startup: plate current last outside 1% at $&t_last s"
let settle = t_last - 10e-6
if settle < 0
  let settle = 0
end
let settle_us = settle * 1e6
print settle_us

* coil node against the supply from the end of the ramp
let headroom = v(VDD) - v(ICOIL)
meas tran icoil_margin_v min headroom from=10u to=20u
meas tran icoil_peak max v(ICOIL) from=12u to=20u
if icoil_peak < 0.05
  echo "startup: the coil current did not reach the bridges"
  quit 1
end
print icoil_margin_v
.endc
.end
