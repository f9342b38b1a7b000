* Two-stage Miller OTA with switched-capacitor CMFB, sized for the subtractor
.subckt ota_sub INP INN OUTP OUTN VCMO VBN VBP PH1 PH1B PH2 PH2B VDD VSS

* tail bias
* The tail runs at 0.5 uA/um from its own weak-inversion diode instead of VBN. A VBN mirror needs
* about 0.25 V across it, which the pair leaves only at the top of the VCMI range.
xm_tb_src vbt VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 10 uA, copy of the VBP diode
xm_tb_diode vbt vbt VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; 0.5 uA/um, weak inversion

* input stage
xm_tail_1 tail vbt VSS VSS sky130_fd_pr__nfet_01v8 w=950 l=2 ad=275.5 as=275.5 pd=1901 ps=1901  ; 950 uA tail, 95x m_tb_diode, in 4 halves
xm_tail_2 tail vbt VSS VSS sky130_fd_pr__nfet_01v8 w=950 l=2 ad=275.5 as=275.5 pd=1901 ps=1901
xm_tail_3 tail vbt VSS VSS sky130_fd_pr__nfet_01v8 w=950 l=2 ad=275.5 as=275.5 pd=1901 ps=1901
xm_tail_4 tail vbt VSS VSS sky130_fd_pr__nfet_01v8 w=950 l=2 ad=275.5 as=275.5 pd=1901 ps=1901
xm_in_p d1p INP tail VSS sky130_fd_pr__nfet_01v8 w=1000 l=0.5 ad=290 as=290 pd=2001 ps=2001  ; weak inversion, gm about 6x the adder OTA
xm_in_n d1n INN tail VSS sky130_fd_pr__nfet_01v8 w=1000 l=0.5 ad=290 as=290 pd=2001 ps=2001  ; matched to m_in_p
xm_load_p d1p VBP VDD VDD sky130_fd_pr__pfet_01v8 w=190.4 l=1 ad=55.22 as=55.22 pd=381.4 ps=381.4  ; 238 uA, 23.8x the VBP diode
xm_load_n d1n VBP VDD VDD sky130_fd_pr__pfet_01v8 w=190.4 l=1 ad=55.22 as=55.22 pd=381.4 ps=381.4  ; matched to m_load_p

* common-mode control of the loads
* Half of the load current is fixed and half is steered by the CMFB. The divider x_cm_div keeps
* the common-mode loop, which senses the outputs with unity feedback, well inside p2.
xm_trim_p d1p pg VDD VDD sky130_fd_pr__pfet_01v8 w=47.62 l=1 ad=13.81 as=13.81 pd=95.82 ps=95.82  ; 238.1 uA, 11.9x m_cm_mirror
xm_trim_n d1n pg VDD VDD sky130_fd_pr__pfet_01v8 w=47.62 l=1 ad=13.81 as=13.81 pd=95.82 ps=95.82  ; matched to m_trim_p
xm_cm_mirror pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; mirror reference for m_trim
xm_cm_sense pg cmc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; twice the VBN diode, 20 uA at cmc = VBN

* start-up keepers
* Small keepers as in ota_int. The summing nodes return to VCMI in every PH1, so the pair
* cannot stay off here and the keepers only set a defined first-stage level at power-up.
xm_keep_p d1p VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; 2.1 uA, smallest mirror of VBN
xm_keep_n d1n VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage
xm_out_p OUTP d1p VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; p2 above 2 beta GBW with the 4 pF tracking load
xm_out_n OUTN d1n VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; matched to m_out_p
xm_src_p OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6  ; 80 uA, 8x the VBP diode
xm_src_n OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6  ; matched to m_src_p

* Miller compensation
x_rz_p d1p zp VSS sky130_fd_pr__res_high_po_0p35 l=0.6  ; nulling resistor, zero near the loop crossover
x_rz_n d1n zn VSS sky130_fd_pr__res_high_po_0p35 l=0.6
x_cc_p zp OUTP sky130_fd_pr__cap_mim_m3_1 w=77.31 l=77.31  ; 12 pF sets the amplify-phase noise
x_cc_n zn OUTN sky130_fd_pr__cap_mim_m3_1 w=77.31 l=77.31

* switched-capacitor common-mode feedback
* The refresh caps join the outputs in PH1 (reset), so the amplify phase sees only the fixed
* caps. They refresh to VCMO - VBN, because m_cm_sense copies the VBN diode and cmc rests near VBN.
x_cm_fix_p OUTP cmc sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  ; 0.2 pF sense caps
x_cm_fix_n OUTN cmc sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
x_cm_div cmc VSS sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85  ; divides the sensed common mode by 5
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
.ends ota_sub
