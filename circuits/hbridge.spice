* Coil H-bridge with make-before-break on POL and BYP
.subckt hbridge TOP BOT CA CB POL BYP VDD VSS

* control buffers
XNpol_in pol_b POL VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPpol_in pol_b POL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNpol_buf pol pol_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPpol_buf pol pol_b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNbyp_in byp_b BYP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPbyp_in byp_b BYP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNbyp_buf byp byp_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbyp_buf byp byp_b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* local delays
XNpol_dlys pol_late_slow pol VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 8 ns at tt, sets the overlap
XPpol_dlys pol_late_slow pol VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCpol_dly pol_late_slow VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XNpol_dlyr pol_late pol_late_slow VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPpol_dlyr pol_late pol_late_slow VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNbyp_dlys byp_late_slow byp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPbyp_dlys byp_late_slow byp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCbyp_dly byp_late_slow VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XNbyp_dlyr byp_late byp_late_slow VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPbyp_dlyr byp_late byp_late_slow VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* diagonal and bypass enables
* A diagonal closes as soon as POL selects it and opens only once the delayed copy agrees, and the
* diagonals open only after the bypass has been closed for one delay.
XNallowa allow_stack byp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNallowb allow byp_late allow_stack VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPallowa allow byp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPallowb allow byp_late VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNblock block allow VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPblock block allow VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNany1a any1_b pol VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNany1b any1_b pol_late VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPany1a any1_b_stack pol VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPany1b any1_b pol_late any1_b_stack VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNen1a en1 any1_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNen1b en1 block VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPen1a en1_stack any1_b VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPen1b en1 block en1_stack VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNbotha any0_stack pol VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNbothb any0 pol_late any0_stack VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbotha any0 pol VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbothb any0 pol_late VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNany0 any0_b any0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPany0 any0_b any0 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNen0a en0 any0_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNen0b en0 block VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPen0a en0_stack any0_b VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPen0b en0 block en0_stack VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNenbypa enbyp_b byp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNenbypb enbyp_b byp_late VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPenbypa enbyp_b_stack byp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPenbypb enbyp_b byp_late enbyp_b_stack VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate drivers
XNd1_pre d1_pre en1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPd1_pre d1_pre en1 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNd1_drv d1_gate d1_pre VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 2 pF of switch gate in under 2 ns
XPd1_drv d1_gate d1_pre VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XNd0_pre d0_pre en0 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPd0_pre d0_pre en0 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNd0_drv d0_gate d0_pre VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XPd0_drv d0_gate d0_pre VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XNbyp_pre byp_gate enbyp_b VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPbyp_pre byp_gate enbyp_b VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* switches
Xtop_a TOP d1_gate CA VSS sky130_fd_pr__nfet_01v8 W=600 L=0.15 ad=174 as=174 pd=1200.58 ps=1200.58 $ 3 Ohm at ss_hot with its source near 0.35 V
Xbot_b CB d1_gate BOT VSS sky130_fd_pr__nfet_01v8 W=600 L=0.15 ad=174 as=174 pd=1200.58 ps=1200.58
Xtop_b TOP d0_gate CB VSS sky130_fd_pr__nfet_01v8 W=600 L=0.15 ad=174 as=174 pd=1200.58 ps=1200.58
Xbot_a CA d0_gate BOT VSS sky130_fd_pr__nfet_01v8 W=600 L=0.15 ad=174 as=174 pd=1200.58 ps=1200.58
Xbypass TOP byp_gate BOT VSS sky130_fd_pr__nfet_01v8 W=300 L=0.15 ad=87 as=87 pd=600.58 ps=600.58 $ carries the coil current only in test mode

* wiring
C_top TOP VSS 20f
C_bot BOT VSS 20f
C_ca CA VSS 20f
C_cb CB VSS 20f
C_d1 d1_gate VSS 10f
C_d0 d0_gate VSS 10f
.ends hbridge
