* Two-stage Miller OTA with switched-capacitor CMFB, sized for the adder
.subckt ota_add INP INN OUTP OUTN VCMO VBN VBP PH1 PH1B PH2 PH2B VDD VSS

* tail bias
* The tail runs at 0.5 uA/um from its own weak-inversion diode instead of VBN. A VBN mirror needs
* about 0.25 V across it, which the pair leaves only at the top of the VCMI range.
xm_tb_src vbt VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 10 uA, copy of the VBP diode
xm_tb_diode vbt vbt VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; 0.5 uA/um, weak inversion

* input stage
xm_tail tail vbt VSS VSS sky130_fd_pr__nfet_01v8 w=720 l=2 ad=208.8 as=208.8 pd=1441 ps=1441  ; 180 uA tail, 18x m_tb_diode
xm_in_p d1p INP tail VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6  ; weak inversion, gm about 2 mS for tau under 25 ns
xm_in_n d1n INN tail VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6  ; matched to m_in_p
xm_load_p d1p VBP VDD VDD sky130_fd_pr__pfet_01v8 w=36.8 l=1 ad=10.67 as=10.67 pd=74.18 ps=74.18  ; 46 uA, 4.6x the VBP diode
xm_load_n d1n VBP VDD VDD sky130_fd_pr__pfet_01v8 w=36.8 l=1 ad=10.67 as=10.67 pd=74.18 ps=74.18  ; matched to m_load_p

* common-mode control of the loads
* Half of the load current is fixed and half is steered by the CMFB. The divider x_cm_div keeps
* the common-mode loop, which senses the outputs with unity feedback, well inside p2.
xm_trim_p d1p pg VDD VDD sky130_fd_pr__pfet_01v8 w=18.44 l=1 ad=5.348 as=5.348 pd=37.46 ps=37.46  ; 46.1 uA, 4.61x m_cm_mirror
xm_trim_n d1n pg VDD VDD sky130_fd_pr__pfet_01v8 w=18.44 l=1 ad=5.348 as=5.348 pd=37.46 ps=37.46  ; matched to m_trim_p
xm_cm_mirror pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; mirror reference for m_trim
xm_cm_sense pg cmc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; copy of the VBN diode, 10 uA at cmc = VBN

* start-up keepers
* Small keepers as in ota_int. The summing nodes return to VCMI in every PH1, so the pair
* cannot stay off here and the keepers only set a defined first-stage level at power-up.
xm_keep_p d1p VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; 2.1 uA, smallest mirror of VBN
xm_keep_n d1n VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage
xm_out_p OUTP d1p VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; p2 well above 2 beta GBW with the amplify-phase load
xm_out_n OUTN d1n VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; matched to m_out_p
xm_src_p OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; 50 uA, 5x the VBP diode
xm_src_n OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; matched to m_src_p

* Miller compensation
x_rz_p d1p zp VSS sky130_fd_pr__res_high_po_0p35 l=0.8  ; about 1/gm of the output stage
x_rz_n d1n zn VSS sky130_fd_pr__res_high_po_0p35 l=0.8
x_cc_p zp OUTP sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47  ; 2 pF sets the amplify-phase noise
x_cc_n zn OUTN sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* switched-capacitor common-mode feedback
* The refresh caps join the outputs in PH1 (reset), so the amplify phase sees only the fixed
* caps. They refresh to VCMO - VBN, because m_cm_sense copies the VBN diode and cmc rests near VBN.
x_cm_fix_p OUTP cmc sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  ; 0.2 pF sense caps
x_cm_fix_n OUTN cmc sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
x_cm_div cmc VSS sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99  ; divides the sensed common mode by 3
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
xm_buf_tr_n_n tr_n PH1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_buf_tr_n_p tr_n PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_buf_tr_p_n tr_p PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_buf_tr_p_p tr_p PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_buf_rf_n_n rf_n PH2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_buf_rf_n_p rf_n PH2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_buf_rf_p_n rf_p PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_buf_rf_p_p rf_p PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
c_w_d1p d1p VSS 5f
c_w_d1n d1n VSS 5f
c_w_outp OUTP VSS 10f
c_w_outn OUTN VSS 10f
c_w_cmc cmc VSS 5f
c_w_tail tail VSS 5f
c_w_vbt vbt VSS 5f
.ends ota_add
