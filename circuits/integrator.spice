* integrator: chopped switched-capacitor integrator with signal and reference branches
.subckt integrator SIGP SIGN REFP REFN OUTP OUTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB SS SR D DB
+ ICH IRST VCMI VCMO VBN VBP VDD VSS

* phase drivers
* Each gate drive comes from the complementary input through one inverter, so the nmos and pmos
* halves of every transmission gate switch together.
Xdph1n ph1_on PH1B VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 switch gates on each drive
Xdph1p ph1_on PH1B VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdph1bn ph1_off PH1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdph1bp ph1_off PH1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdph1en ph1e_on PH1EB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 switch gates on each drive
Xdph1ep ph1e_on PH1EB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdph1ebn ph1e_off PH1E VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdph1ebp ph1e_off PH1E VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdph2n ph2_on PH2B VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 switch gates on each drive
Xdph2p ph2_on PH2B VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdph2bn ph2_off PH2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdph2bp ph2_off PH2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdph2en ph2e_on PH2EB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 switch gates on each drive
Xdph2ep ph2e_on PH2EB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdph2ebn ph2e_off PH2E VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdph2ebp ph2e_off PH2E VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* delayed start of the charge transfer
* The summing-side switches close about 10 ns after PH1E rises, so ICH, which changes just after
* PH1 rises, has already swapped the choppers when the branch charge arrives. A swap during the
* transfer carries the amplifier's input charge across and costs about 1.5% of gain.
XRX ph1e_on xfer_ramp VSS sky130_fd_pr__res_high_po_0p35 L=60 $ with the MIM below about 10 ns at tt, 7 ns at ff_cold
XCX xfer_ramp VSS sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2
Xxrn xfer_late_inv xfer_ramp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xxrp xfer_late_inv xfer_ramp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xxsn xfer_late xfer_late_inv VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xxsp xfer_late xfer_late_inv VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xxnna xfer_off ph1e_on xfer_x VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ falls at once with PH1E, rises late
Xxnnb xfer_x xfer_late VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xxnpa xfer_off ph1e_on VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xxnpb xfer_off xfer_late VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xxtn xfer_on xfer_off VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xxtp xfer_on xfer_off VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control drivers
Xcssan ss_off SS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcssap ss_off SS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcssbn ss_on ss_off VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcssbp ss_on ss_off VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcichan ich_off ICH VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcichap ich_off ICH VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcichbn ich_on ich_off VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcichbp ich_on ich_off VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcrstan rst_off IRST VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcrstap rst_off IRST VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrstbn rst_on rst_off VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrstbp rst_on rst_off VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcsran sr_off SR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcsrap sr_off SR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcsrbn sr_on sr_off VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcsrbp sr_on sr_off VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference sign, straight when SR and D differ
* A transmission-gate XOR passes DB when SR = 1 and D when SR = 0.
Xxan sign_raw sr_on DB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xxap sign_raw sr_off DB VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xxbn sign_raw sr_off D VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xxbp sign_raw sr_on D VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xxcn ref_cross sign_raw VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xxcp ref_cross sign_raw VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xxdn ref_straight ref_cross VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xxdp ref_straight ref_cross VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xxen ref_cross_drive ref_straight VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xxep ref_cross_drive ref_straight VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sig branch capacitors
XCsigp0 sig_left_p sig_right_p sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 $ 1 pF unit, repeated to hold the 1:4:1 ratio
XCsign0 sig_left_n sig_right_n sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* sig branch tracking, right plate opens first
Xtsigpn SIGP ph2_on sig_left_p VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks the amplifier output, settles in a few ns
Xtsigpp SIGP ph2_off sig_left_p VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtsignn SIGN ph2_on sig_left_n VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtsignp SIGN ph2_off sig_left_n VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrsigpn sig_right_p ph2e_on VCMI VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrsigpp sig_right_p ph2e_off VCMI VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrsignn sig_right_n ph2e_on VCMI VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrsignp sig_right_n ph2e_off VCMI VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sig branch transfer
Xjsign sig_left_p ph1_on sig_left_n VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xjsigp sig_left_p ph1_off sig_left_n VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xssigpn sig_right_p xfer_on sig_mid_p VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its charge lands on the summing nodes, so as small as the transfer allows at ss_hot
Xssigpp sig_right_p xfer_off sig_mid_p VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xssignn sig_right_n xfer_on sig_mid_n VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xssignp sig_right_n xfer_off sig_mid_n VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sig branch sign
* The sign sits behind the summing-side switches, so their charge alternates with the sign.
Xgsigan sig_mid_p ss_on sum_a VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgsigap sig_mid_p ss_off sum_a VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgsigbn sig_mid_n ss_on sum_b VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgsigbp sig_mid_n ss_off sum_b VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgsigcn sig_mid_p ss_off sum_b VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgsigcp sig_mid_p ss_on sum_b VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgsigdn sig_mid_n ss_off sum_a VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgsigdp sig_mid_n ss_on sum_a VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ref branch capacitors
XCrefp0 ref_left_p ref_right_p sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 $ 1 pF unit, repeated to hold the 1:4:1 ratio
XCrefp1 ref_left_p ref_right_p sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCrefp2 ref_left_p ref_right_p sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCrefp3 ref_left_p ref_right_p sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCrefn0 ref_left_n ref_right_n sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCrefn1 ref_left_n ref_right_n sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCrefn2 ref_left_n ref_right_n sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCrefn3 ref_left_n ref_right_n sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* ref branch tracking, right plate opens first
Xtrefpn REFP ph2_on ref_left_p VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tracks the amplifier output, settles in a few ns
Xtrefpp REFP ph2_off ref_left_p VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtrefnn REFN ph2_on ref_left_n VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtrefnp REFN ph2_off ref_left_n VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrrefpn ref_right_p ph2e_on VCMI VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrrefpp ref_right_p ph2e_off VCMI VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrrefnn ref_right_n ph2e_on VCMI VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrrefnp ref_right_n ph2e_off VCMI VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ref branch transfer
Xjrefn ref_left_p ph1_on ref_left_n VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xjrefp ref_left_p ph1_off ref_left_n VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsrefpn ref_right_p xfer_on ref_mid_p VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its charge lands on the summing nodes, so as small as the transfer allows at ss_hot
Xsrefpp ref_right_p xfer_off ref_mid_p VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsrefnn ref_right_n xfer_on ref_mid_n VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsrefnp ref_right_n xfer_off ref_mid_n VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ref branch sign
Xgrefan ref_mid_p ref_straight sum_a VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgrefap ref_mid_p ref_cross_drive sum_a VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgrefbn ref_mid_n ref_straight sum_b VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgrefbp ref_mid_n ref_cross_drive sum_b VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgrefcn ref_mid_p ref_cross_drive sum_b VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgrefcp ref_mid_p ref_straight sum_b VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgrefdn ref_mid_n ref_cross_drive sum_a VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgrefdp ref_mid_n ref_straight sum_a VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrating capacitors and reset
XCIa sum_a OUTP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCIb sum_b OUTN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
Xzan sum_a rst_on OUTP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xzap sum_a rst_off OUTP VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xzbn sum_b rst_on OUTN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xzbp sum_b rst_off OUTN VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input chopper
Xkan sum_a ich_on ota_inn VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, at the summing nodes
Xkap sum_a ich_off ota_inn VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xkbn sum_b ich_on ota_inp VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkbp sum_b ich_off ota_inp VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xkcn sum_a ich_off ota_inp VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkcp sum_a ich_on ota_inp VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xkdn sum_b ich_off ota_inn VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkdp sum_b ich_on ota_inn VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier
Xota ota_inp ota_inn ota_outp ota_outn VCMO VBN VBP PH1 PH1B PH2 PH2B VDD VSS ota_int

* output chopper
Xuan ota_outp ich_on OUTP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inside the loop, low resistance against the output caps
Xuap ota_outp ich_off OUTP VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xubn ota_outn ich_on OUTN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xubp ota_outn ich_off OUTN VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xucn ota_outp ich_off OUTN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xucp ota_outp ich_on OUTN VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xudn ota_outn ich_off OUTP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xudp ota_outn ich_on OUTP VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
Cw1 xfer_off VSS 5f
Cw2 xfer_on VSS 5f
Cw3 sum_a VSS 10f
Cw4 sum_b VSS 10f
Cw5 ota_inp VSS 5f
Cw6 ota_inn VSS 5f
Cw7 ota_outp VSS 10f
Cw8 ota_outn VSS 10f
Cw9 sig_left_p VSS 10f
Cw10 sig_right_p VSS 10f
Cw11 sig_mid_p VSS 5f
Cw12 sig_left_n VSS 10f
Cw13 sig_right_n VSS 10f
Cw14 sig_mid_n VSS 5f
Cw15 ref_left_p VSS 10f
Cw16 ref_right_p VSS 10f
Cw17 ref_mid_p VSS 5f
Cw18 ref_left_n VSS 10f
Cw19 ref_right_n VSS 10f
Cw20 ref_mid_n VSS 5f
.ends integrator
