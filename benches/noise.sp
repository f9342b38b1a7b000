Ranzo noise: adder and subtractor in their amplify phase, for the sampled-noise estimate

.include circuits/bias.spice
.include circuits/ota_add.spice
.include circuits/ota_sub.spice
.include circuits/adder.spice
.include circuits/subtractor.spice

VSUPPLY VDD 0 {vdd}
XBIAS VDD 0 VBN VBP VBPC VCMI VCMO bias

* held in the amplify phase, sampling straight
VPH2 PH2 0 {vdd}
VPH2E PH2E 0 {vdd}
VPH1B PH1B 0 {vdd}
VPH1EB PH1EB 0 {vdd}
VPH1 PH1 0 0
VPH1E PH1E 0 0
VPH2B PH2B 0 0
VPH2EB PH2EB 0 0
VCH CH 0 {vdd}

* plate sense nodes: 2 kOhm per side from a 0.5 V common mode, 0.5 pF per contact
VPLATE plate_cm 0 dc 0.5 ac 1
RS1P plate_cm IN1P 2k
RS1N plate_cm IN1N 2k
RS2P plate_cm IN2P 2k
RS2N plate_cm IN2N 2k
CS1P IN1P 0 0.5p
CS1N IN1N 0 0.5p
CS2P IN2P 0 0.5p
CS2N IN2N 0 0.5p

XADD IN1P IN1N IN2P IN2N ADDP ADDN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CH VCMI VCMO VBN VBP VDD 0 adder
XSUB IN1P IN1N IN2P IN2N SUBP SUBN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CH VCMI VCMO VBN VBP VDD 0 subtractor

* the integrator's tracking capacitors
XLADDP ADDP VCMI sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XLADDN ADDN VCMI sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XLSUBP SUBP VCMI sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6
XLSUBN SUBN VCMI sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6

* Operating point of the nodes that only switching defines. In the amplify phase the summing
* nodes, the joined bottom plates and the CMFB control node float, so a 1 TH inductor ties each to
* the value the switched circuit settles to: summing nodes at VCMI with the differential DC
* feedback that the sampling gives, bottom plates at the plate common mode, and the CMFB node at
* the level its fixed capacitors hold for the output common mode. The inductors are open over
* the noise band and make no noise.
.subckt settled_op XP XN B1P B1N B2P B2N CMC OUTP OUTN VCMI VCMO VBN PCM
BXP fxp 0 V = v(VCMI) - (v(OUTP) - v(OUTN)) / 2
BXN fxn 0 V = v(VCMI) + (v(OUTP) - v(OUTN)) / 2
LXP fxp XP 1e12
LXN fxn XN 1e12
LB1P PCM B1P 1e12
LB1N PCM B1N 1e12
LB2P PCM B2P 1e12
LB2N PCM B2N 1e12
BCM fcm 0 V = max(0.2, min(1.4, (v(OUTP) + v(OUTN)) / 2 - v(VCMO) + v(VBN)))
LCM fcm CMC 1e12
.ends settled_op
XOPA XADD.xp XADD.xn XADD.b1p XADD.b1n XADD.b2p XADD.b2n XADD.x_ota.cmc ADDP ADDN VCMI VCMO VBN plate_cm settled_op
XOPS XSUB.xp XSUB.xn XSUB.b1p XSUB.b1n XSUB.b2p XSUB.b2n XSUB.x_ota.cmc SUBP SUBN VCMI VCMO VBN plate_cm settled_op

.control
set num_threads=1
op
let add_cm = (v(addp) + v(addn)) / 2
let sub_cm = (v(subp) + v(subn)) / 2
print add_cm sub_cm
* an output common mode away from mid-rail means the operating point is not the amplify phase's
if abs(add_cm - v(vcmo)) > 0.1 or abs(sub_cm - v(vcmo)) > 0.1
  echo "noise: amplifier outputs at $&add_cm V and $&sub_cm V, not near VCMO"
  quit 1
end
noise v(addp,addn) VPLATE dec 20 100k 10G
setplot noise2
let adder_out_v = onoise_total
print adder_out_v
setplot const
noise v(subp,subn) VPLATE dec 20 100k 10G
setplot noise4
let subtractor_out_v = onoise_total
print subtractor_out_v
.endc
.end
