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

.control
set num_threads=1
* The summing nodes are held only by switch leakage in this phase, which sets the operating point
* and the low-frequency noise. The sampled noise is taken from 100 kHz up, where the closed
* amplifier's own noise lies; chopping removes what is below.
op
print v(addp) v(addn) v(subp) v(subn)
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
