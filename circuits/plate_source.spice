* Cascoded PMOS plate source, 250 uA
.subckt plate_source VDD VBP VBPC OUT

* mirror, 26 copies of the VBP diode
* One copy more than the 25:1 ratio makes up for the mirror's 0.35 V drain against the diode's 1.2 V.
* The copies are one instance with m=26, which costs the simulator one device instead of 26. mult=26
* scales the kit's mismatch draw by 1/sqrt(26), the spread of 26 separate draws averaged.
XM1 mirror VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=26 m=26 $ same geometry as the VBP diode so the ratio holds

* cascode
XM2 OUT VBPC mirror VDD sky130_fd_pr__pfet_01v8 W=800 L=0.25 ad=232 as=232 pd=1600.58 ps=1600.58 $ low density keeps VSG near 1.1 V at ss_cold
C1 mirror VDD 20f
.ends plate_source
