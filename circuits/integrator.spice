* integrator: chopped switched-capacitor integrator with signal and reference branches

* One 1 pF branch cell. The signal branch is one cell and the reference branch four, so their
* switch charge and time constants scale with their capacitance.
.subckt integrator_cell INP INN SUMA SUMB VCMI VCMO TRACK SAMPLE PARK XFER STRAIGHT CROSS VSS
XCp left_p right_p sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 $ 1 pF unit
XCn left_n right_n sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* tracking in PH2, right plate opens first
Xtp INP TRACK left_p VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, the amplifier outputs reach 0.7 V
Xtn INN TRACK left_n VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsp right_p SAMPLE VCMI VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn right_n SAMPLE VCMI VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transfer in PH1
* The left plates go to VCMO rather than to each other, which also pulls the summing nodes'
* common mode back to VCMI every clock.
Xpp left_p PARK VCMO VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpn left_n PARK VCMO VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xxp right_p XFER mid_p VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ its charge reaches the summing nodes, so small
Xxn right_n XFER mid_n VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sign
Xga mid_p STRAIGHT SUMA VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xgb mid_n STRAIGHT SUMB VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xgc mid_p CROSS SUMB VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xgd mid_n CROSS SUMA VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
Cw1 left_p VSS 10f
Cw2 left_n VSS 10f
Cw3 right_p VSS 10f
Cw4 right_n VSS 10f
Cw5 mid_p VSS 5f
Cw6 mid_n VSS 5f
.ends integrator_cell

* Static latch, transparent while EN is high. Q follows D, QB is its complement.
.subckt integrator_latch D EN ENB Q QB VDD VSS
Xdp1 dx D VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdp2 QB ENB dx VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn2 QB EN dy VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdn1 dy D VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkp1 kx Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkp2 QB EN kx VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkn2 QB ENB ky VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkn1 ky Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xqn Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqp Q QB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw1 QB VSS 2f
Cw2 Q VSS 2f
.ends integrator_latch

* Break-before-make drive of a complementary switch pair. Both gates are low for about two
* gate delays around each change, so a chopper never shorts the summing nodes or the outputs.
.subckt integrator_nonoverlap Q QB ON OFF VDD VSS
Xapa a_x QB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xapb a OFF a_x VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xana a QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xanb a OFF VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbpa b_x Q VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbpb b ON b_x VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbna b Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbnb b ON VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xa1n a_b a VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xa1p a_b a VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa2n ON a_b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa2p ON a_b VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb1n b_b b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xb1p b_b b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xb2n OFF b_b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb2p OFF b_b VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw1 a VSS 2f
Cw2 b VSS 2f
.ends integrator_nonoverlap

* Chopper drive. The input chopper opens before the output chopper swaps and closes after it,
* and both wait for the sign switches. Any kick that the output swap gives the summing nodes is
* then held on them and undone by the loop, instead of being carried off on the OTA's gate
* capacitance or on the cells' mid nodes, where it followed the residue and made a leak.
.subckt integrator_chopper_drive Q QB IN_ON IN_OFF OUT_ON OUT_OFF VDD VSS
Xd1n q1 Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, about 0.2 ns a stage
Xd1p q1 Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xd2n q2 q1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd2p q2 q1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xd3n q3 q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd3p q3 q2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xd4n qd q3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd4p qd q3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xd5n qbd q3b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd5p qbd q3b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xd6n q3b q2b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd6p q3b q2b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xd7n q2b q1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd7p q2b q1b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xd8n q1b QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd8p q1b QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output chopper, break before make
Xnout qd qbd OUT_ON OUT_OFF VDD VSS integrator_nonoverlap

* input chopper, closed only inside the output's closed time and while the latch agrees
Xion out_on_b OUT_ON VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xiop out_on_b OUT_ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xifn out_off_b OUT_OFF VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xifp out_off_b OUT_OFF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgnpa gn_x out_on_b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgnpb gn QB gn_x VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgnna gn out_on_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xgnnb gn QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xgfpa gf_x out_off_b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgfpb gf Q gf_x VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgfna gf out_off_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xgfnb gf Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbn1n gn_b gn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbn1p gn_b gn VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbn2n IN_ON gn_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbn2p IN_ON gn_b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbf1n gf_b gf VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbf1p gf_b gf VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbf2n IN_OFF gf_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbf2p IN_OFF gf_b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cw1 q1 VSS 5f
Cw2 q2 VSS 5f
Cw3 q3 VSS 5f
Cw4 q1b VSS 5f
Cw5 q2b VSS 5f
Cw6 q3b VSS 5f
Cw7 gn VSS 2f
Cw8 gf VSS 2f
.ends integrator_chopper_drive

.subckt integrator SIGP SIGN REFP REFN OUTP OUTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB SS SR D DB
+ ICH IRST VCMI VCMO VBN VBP VDD VSS

* phase drivers
Xdph1n park PH1B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdph1p park PH1B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdph1en xfer PH1EB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdph1ep xfer PH1EB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdph2n track PH2B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdph2p track PH2B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdph2en sample PH2EB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdph2ep sample PH2EB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control latch window
* SS, SR, D and ICH all move at or just after the rising edge of PH2, while the comparator is
* deciding. They are latched in the last few ns of PH2 (PH2 high, PH2E low), so the sign switches
* and the choppers toggle only when nothing reads the outputs or transfers charge.
Xwpa win_x PH2B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xwpb win PH2E win_x VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xwna win PH2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xwnb win PH2E VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xwon win_b win VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xwop win_b win VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference sign, straight when SR and D differ
Xsrin sr_b SR VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsrip sr_b SR VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xxpa xnor_x SR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xxpb xnor_x DB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xxpc ref_equal sr_b xnor_x VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xxpd ref_equal D xnor_x VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xxna ref_equal SR xnor_y VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xxnb xnor_y DB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xxnc ref_equal sr_b xnor_z VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xxnd xnor_z D VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control latches
Xlss SS win win_b ss_q ss_qb VDD VSS integrator_latch
Xlref ref_equal win win_b ref_cross_q ref_straight_q VDD VSS integrator_latch
Xlich ICH win win_b ich_q ich_qb VDD VSS integrator_latch

* sign and chopper drivers
Xnss ss_q ss_qb sig_straight sig_cross VDD VSS integrator_nonoverlap
Xnref ref_straight_q ref_cross_q ref_straight ref_cross VDD VSS integrator_nonoverlap
Xnich ich_q ich_qb ich_on ich_off och_on och_off VDD VSS integrator_chopper_drive
Xbrsan rst_b IRST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbrsap rst_b IRST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbrsbn rst rst_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbrsbp rst rst_b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* signal branch
Xsig SIGP SIGN sum_a sum_b VCMI VCMO track sample park xfer sig_straight sig_cross VSS integrator_cell

* reference branch
Xref0 REFP REFN sum_a sum_b VCMI VCMO track sample park xfer ref_straight ref_cross VSS integrator_cell
Xref1 REFP REFN sum_a sum_b VCMI VCMO track sample park xfer ref_straight ref_cross VSS integrator_cell
Xref2 REFP REFN sum_a sum_b VCMI VCMO track sample park xfer ref_straight ref_cross VSS integrator_cell
Xref3 REFP REFN sum_a sum_b VCMI VCMO track sample park xfer ref_straight ref_cross VSS integrator_cell

* integrating capacitors and reset
* The reset switch is a standard-threshold device of L = 0.5, because its leakage at ss_hot lands
* on C_I with nothing to chop it.
XCIa sum_a OUTP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCIb sum_b OUTN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
Xza sum_a rst OUTP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xzb sum_b rst OUTN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input chopper
Xka sum_a ich_on ota_inn VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in the loop with the pair's gate capacitance
Xkb sum_b ich_on ota_inp VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xkc sum_a ich_off ota_inp VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xkd sum_b ich_off ota_inn VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier
Xota ota_inp ota_inn ota_outp ota_outn VCMO VBN VBP PH1 PH1B PH2 PH2B VDD VSS ota_int

* output chopper
Xua ota_outp och_on OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for outputs up to 0.75 V; wider ones cost more integrator charge at each swap
Xub ota_outn och_on OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuc ota_outp och_off OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xud ota_outn och_off OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
Cw1 sum_a VSS 10f
Cw2 sum_b VSS 10f
Cw3 ota_inp VSS 5f
Cw4 ota_inn VSS 5f
Cw5 ota_outp VSS 10f
Cw6 ota_outn VSS 10f
Cw7 track VSS 20f
Cw8 sample VSS 20f
Cw9 park VSS 20f
Cw10 xfer VSS 20f
Cw11 ich_on VSS 10f
Cw12 ich_off VSS 10f
Cw14 och_on VSS 10f
Cw15 och_off VSS 10f
Cw13 win VSS 10f
.ends integrator
