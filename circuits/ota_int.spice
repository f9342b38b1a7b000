* Two-stage Miller OTA with switched-capacitor CMFB, sized for the integrator
.subckt ota_int INP INN OUTP OUTN VCMO VBN VBP PH1 PH1B PH2 PH2B VDD VSS

* tail bias
* The tail runs at 0.5 uA/um from its own weak-inversion diode instead of VBN. A VBN mirror needs
* about 0.25 V across it, which the pair leaves only at the top of the VCMI range.
xm_tb_src vbt VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 10 uA, copy of the VBP diode
xm_tb_diode vbt vbt VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6  ; 0.5 uA/um, weak inversion

* input stage
xm_tail tail vbt VSS VSS sky130_fd_pr__nfet_01v8 w=640 l=4 ad=185.6 as=185.6 pd=1281 ps=1281  ; 80 uA tail, 8x m_tb_diode
xm_in_p d1p INP tail VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; long pair for DC gain
xm_in_n d1n INN tail VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; matched to m_in_p
xm_load_p d1p VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98  ; 4 uA, 0.4x the VBP diode
xm_load_n d1n VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98  ; matched to m_load_p

* common-mode control of the loads
* Most of the load current is steered by the CMFB. The keepers sink more than the fixed loads
* give, so a reset that shorts the outputs to the inputs cannot hold the outputs low.
xm_trim_p d1p pg VDD VDD sky130_fd_pr__pfet_01v8 w=16.8 l=1 ad=4.872 as=4.872 pd=34.18 ps=34.18  ; 42 uA, 4.2x m_cm_mirror
xm_trim_n d1n pg VDD VDD sky130_fd_pr__pfet_01v8 w=16.8 l=1 ad=4.872 as=4.872 pd=34.18 ps=34.18  ; matched to m_trim_p
xm_cm_mirror pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; mirror reference for m_trim
xm_cm_sense pg cmc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; copy of the VBN diode, 10 uA at cmc = VBN

* start-up keepers
* The keepers sink more than the fixed loads give. A reset that shorts the outputs to the
* inputs can otherwise hold the pair off with the outputs at VSS after power-up.
xm_keep_p d1p VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  ; 6 uA, more than m_load
xm_keep_n d1n VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* output stage
xm_out_p OUTP d1p VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.6 ps=120.6  ; wide and long, gm/gds sets the 80 dB at ss_hot
xm_out_n OUTN d1n VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.6 ps=120.6  ; matched to m_out_p
xm_src_p OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  ; 60 uA, 6x the VBP diode
xm_src_n OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  ; matched to m_src_p

* Miller compensation
x_rz_p d1p zp VSS sky130_fd_pr__res_high_po_0p35 l=0.8  ; about 1/gm of the output stage
x_rz_n d1n zn VSS sky130_fd_pr__res_high_po_0p35 l=0.8
x_cc_p zp OUTP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24  ; 1.5 pF for phase margin at beta near 0.16
x_cc_n zn OUTN sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* switched-capacitor common-mode feedback
* The refresh caps join the outputs in PH2 (hold), so the integrate phase sees only the fixed
* caps. They refresh to VCMO - VBN, because m_cm_sense copies the VBN diode and cmc rests near VBN.
x_cm_fix_p OUTP cmc sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  ; 0.2 pF sense caps
x_cm_fix_n OUTN cmc sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
x_cm_div cmc VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57  ; divides the sensed common mode by 21
x_cm_sw_p sa_p sb_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  ; 0.2 pF refresh caps
x_cm_sw_n sa_n sb_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xm_tr_op_n sa_p tr_n OUTP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; minimum gates, 0.2 pF to charge
xm_tr_op_p sa_p tr_p OUTP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_tr_cp_n sb_p tr_n cmc VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_tr_cp_p sb_p tr_p cmc VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_tr_on_n sa_n tr_n OUTN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_tr_on_p sa_n tr_p OUTN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_tr_cn_n sb_n tr_n cmc VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_tr_cn_p sb_n tr_p cmc VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_rf_op_n sa_p rf_n VCMO VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_rf_op_p sa_p rf_p VCMO VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_rf_bp_n sb_p rf_n VBN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_rf_bp_p sb_p rf_p VBN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_rf_on_n sa_n rf_n VCMO VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_rf_on_p sa_n rf_p VCMO VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_rf_bn_n sb_n rf_n VBN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_rf_bn_p sb_n rf_p VBN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase buffers
xm_buf_tr_n_n tr_n PH2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_buf_tr_n_p tr_n PH2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_buf_tr_p_n tr_p PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_buf_tr_p_p tr_p PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_buf_rf_n_n rf_n PH1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_buf_rf_n_p rf_n PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_buf_rf_p_n rf_p PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_buf_rf_p_p rf_p PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
c_w_d1p d1p VSS 5f
c_w_d1n d1n VSS 5f
c_w_outp OUTP VSS 10f
c_w_outn OUTN VSS 10f
c_w_cmc cmc VSS 5f
c_w_tail tail VSS 5f
c_w_vbt vbt VSS 5f
.ends ota_int
