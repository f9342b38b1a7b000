* Threshold-referenced bias with start-up, 10 uA references and the common-mode levels
.subckt bias VDD VSS VBN VBP VBPC VCMI VCMO

* core loop
* MN1 holds its VGS across R1, so the loop current is VGS(MN1) / R1, about 10 uA. MN1 runs at a
* density where its VGS no longer falls with temperature, which takes out part of R1's positive
* coefficient. The poly sheet corner (14%) is then the main spread, and temperature adds about 9%
* from -40 to 125 C.
* MN2 is long so that it cannot pull more current than MN1 sinks with its gate near VDD. A short MN2
* let the loop latch in a second state with MP4 in triode and ref near VDD.
XMN1 sense ref VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VGS near 1.0 V, where VGS / R1 drifts least
XMN2 pgate sense VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak on purpose, see above
XMP3 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA at the VBP density
XMP4 ref pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ feeds R1
XMP5 sense pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ load of MN1
XR1 ref VSS VSS sky130_fd_pr__res_high_po_0p35 L=98 $ 99 kOhm, VGS(MN1) / 10 uA
XCC sense VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ dominant pole of the loop
C1 ref VSS 10f
C2 pgate VSS 15f

* start-up
* With no current, ref sits at VSS, so kick is high and MS2 pulls pgate down until ref passes about
* 0.6 V. MS2 is weak on purpose: fully on, it lifts the loop current to at most 0.73 of its operating
* value, so ref cannot overshoot while the start-up pulls and sense keeps rising until MN2 takes over.
* A stronger injector drives ref past its operating point after a fast supply ramp, MN1 then empties
* sense, and the start-up and the core ring. In operation ref is near 1.0 V, MS1 holds kick at VSS
* and MS3 is well below threshold, so the start-up draws no static current.
XMS1 kick ref VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down of kick
XMS3 kick ref VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, long pull-up of kick
XMS2 pgate kick VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1.6 to 6.0 uA out of pgate with its gate at VDD over the corners
C4 kick VSS 2f

* VBN output diode
XMP6 VBN pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XMN6 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VBN definition
XCN VBN VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ holds VBN against gate kickback of the consumers

* VBP output diode
XMN7 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
XMP7 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ VBP definition
XCP VBP VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ holds VBP against gate kickback of the consumers

* plate cascode gate
* R2 carries the reference current, so its drop tracks 0.29 VGS(MN1) and sets the plate mirror's VDS
* near 0.35 V at every corner. MP8 copies the plate cascode at 1/25 of its width and sees the same body bias.
XR2 VDD cascode_source VSS sky130_fd_pr__res_high_po_0p35 L=35 $ 36 kOhm, 0.35 V at 10 uA
XMP8 VBPC VBPC cascode_source VDD sky130_fd_pr__pfet_01v8 W=32 L=0.25 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1/25 of the plate cascode
XMN8 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA sink
XCB VBPC VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ holds the cascode gates while the spin matrix switches
C3 cascode_source VSS 5f

* common-mode references
* Each level is a copy of the reference current into poly of the same kind as R1, so it reads as a
* ratio times VGS(MN1) and does not follow VDD. Tracking caps returned to VCMI leave a net charge
* there every clock, so VCMI runs at 40 uA into 11 kOhm and VCMO at 20 uA. 40 pF of MIM on each
* holds the clock's ripple.
XMP9 VCMI pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA each
XMP10 VCMI pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP13 VCMI pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP14 VCMI pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRI VCMI VSS VSS sky130_fd_pr__res_high_po_0p35 L=10.65 $ 0.45 V at 40 uA
XCI1 VCMI VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 $ 20 pF each
XCI2 VCMI VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XMP11 VCMO pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA each
XMP12 VCMO pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRO VCMO VSS VSS sky130_fd_pr__res_high_po_0p35 L=26.2 $ 0.55 V at 20 uA
XCO1 VCMO VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XCO2 VCMO VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100
C5 VCMI VSS 20f
C6 VCMO VSS 20f
.ends bias
