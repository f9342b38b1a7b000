* Ranzo channel top level
* The controller is co-simulated: a deck defines the d_cosim model ranzo_ctrl_model with the
* compiled controller, and the bridges below carry its pins. Controls reach the blocks through
* 1 kOhm and an estimated 20 fF of wire, and every block buffers them with its own gates.

.subckt ranzo VDD VSS CLK RST_N TEST WSEL1 WSEL0
+ P1A P1B P1C P1D P2A P2B P2C P2D ICOIL C1A C1B C2A C2B
+ BS BS_VALID DONE OVR
+ COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0

* bias and clocks
XBIAS VDD VSS VBN VBP VBPC VCMI VCMO bias
XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB VDD VSS clockgen

* plate bias and spinning
XSRC1 VDD VBP VBPC ISRC1 plate_source
XSRC2 VDD VBP VBPC ISRC2 plate_source
XSPIN1 P1A P1B P1C P1D ISRC1 V1P V1N S0 S90 S180 S270 VDD VSS spin_matrix
XSPIN2 P2A P2B P2C P2D ISRC2 V2P V2N S0 S90 S180 S270 VDD VSS spin_matrix

* reference coil drivers, in series from ICOIL to VSS
XHB1 ICOIL HBMID C1A C1B POL VSS VDD VSS hbridge
XHB2 HBMID VSS C2A C2B POL BYP VDD VSS hbridge

* sum and difference of the plates
XADD V1P V1N V2P V2N ADDP ADDN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CH VCMI VCMO VBN VBP VDD VSS adder
XSUB V1P V1N V2P V2N SUBP SUBN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CH VCMI VCMO VBN VBP VDD VSS subtractor

* loop
XINT ADDP ADDN SUBP SUBN INTP INTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB SS SR D DB ICH IRST
+ VCMI VCMO VBN VBP VDD VSS integrator
XCMP INTP INTN PH2 STBEN IRST D DB VDD VSS comparator

* controller pins
* The input bridges have one threshold: with a band between in_low and in_high a slow phase edge
* passes through the unknown state, and the controller then sees two rising edges.
.model ctrl_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
AIN [PH1 PH2 RST_N TEST WSEL1 WSEL0 D] [dph1 dph2 drst_n dtest dwsel1 dwsel0 dd] ctrl_in
ACTRL [dph1 dph2 drst_n dtest dwsel1 dwsel0 dd]
+ [ds0 ds90 ds180 ds270 dch dss dsr dich dirst dstben dpol dbyp
+  dbs dbs_valid ddone dovr dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] ranzo_ctrl_model
AOUT [ds0 ds90 ds180 ds270 dch dss dsr dich dirst dstben dpol dbyp]
+ [CS0 CS90 CS180 CS270 CCH CSS CSR CICH CIRST CSTBEN CPOL CBYP] ctrl_out
AFLAG [dbs dbs_valid ddone dovr dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [BS BS_VALID DONE OVR COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4
+  COUNT3 COUNT2 COUNT1 COUNT0] ctrl_out

* control routing
RS0 CS0 S0 1k
RS90 CS90 S90 1k
RS180 CS180 S180 1k
RS270 CS270 S270 1k
RCH CCH CH 1k
RSS CSS SS 1k
RSR CSR SR 1k
RICH CICH ICH 1k
RIRST CIRST IRST 1k
RSTBEN CSTBEN STBEN 1k
RPOL CPOL POL 1k
RBYP CBYP BYP 1k
CWS0 S0 VSS 20f
CWS90 S90 VSS 20f
CWS180 S180 VSS 20f
CWS270 S270 VSS 20f
CWCH CH VSS 20f
CWSS SS VSS 20f
CWSR SR VSS 20f
CWICH ICH VSS 20f
CWIRST IRST VSS 20f
CWSTBEN STBEN VSS 20f
CWPOL POL VSS 20f
CWBYP BYP VSS 20f

* estimated wire loads of the analog nets
CWV1P V1P VSS 30f
CWV1N V1N VSS 30f
CWV2P V2P VSS 30f
CWV2N V2N VSS 30f
CWADDP ADDP VSS 20f
CWADDN ADDN VSS 20f
CWSUBP SUBP VSS 20f
CWSUBN SUBN VSS 20f
CWINTP INTP VSS 10f
CWINTN INTN VSS 10f
.ends ranzo
