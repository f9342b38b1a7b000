* Two-stage Miller OTA with switched-capacitor CMFB, lvt PMOS input, sized for the adder
.subckt ota_add INP INN OUTP OUTN VCMO VBN VBP PH1 PH1B PH2 PH2B VDD VSS

* tail bias
* The tail copies its own diode at 0.25 uA/um rather than VBP, which sits near 1.3 V of VSG
* at ss_cold. The low density keeps the tail saturated with the little headroom the pair leaves.
* Parallel fingers here and in the output sources and the steered tail are one instance each.
* m makes the copies and mult scales the kit's mismatch draw as for that many separate fingers.
xm_tb_sink vbt VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 10 uA, copy of the VBN diode
xm_tb_diode vbt vbt VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; 0.25 uA/um, near weak inversion
xm_tail_fix tail vbt VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=14 m=14  ; fixed half of the tail, 140 uA in all, 14 fingers evaluated once

* input pair
* Body tied to the source, so VSG carries no body effect and the tail keeps its headroom.
xm_in_p d1n INP tail tail sky130_fd_pr__pfet_01v8_lvt w=800 l=1.5 ad=232 as=232 pd=1600.58 ps=1600.58  ; 1200 um2 for offset, gm about 2 mS at tt
xm_in_n d1p INN tail tail sky130_fd_pr__pfet_01v8_lvt w=800 l=1.5 ad=232 as=232 pd=1600.58 ps=1600.58  ; matched to xm_in_p

* first-stage loads
* The loads and the CMFB reference copy the tail's own diode, so the steered half of the tail
* stays half whichever way the bias currents split. From VBP they rose 31% at ss, -40 C with low
* R and C where the fixed half rose 24%, and the loop ran out of range with the outputs near VDD.
xm_ld_src vld vbt VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  ; 20 uA, twice the tail diode
xm_ld_diode vld vld VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; at w = 4 the narrow-width bin made the loads 5 to 7% strong
xm_ld_p d1p vld VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=8 ad=16.24 as=16.24 pd=112.58 ps=112.58  ; 140 uA, long for gain and low gm
xm_ld_n d1n vld VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=8 ad=16.24 as=16.24 pd=112.58 ps=112.58  ; matched to xm_ld_p

* output stage
* The output devices are lvt, so they hold the first-stage outputs near 0.55 V and give the pair
* the drain voltage that its gain needs.
xm_out_p OUTN d1p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1.5 ad=23.2 as=23.2 pd=160.58 ps=160.58  ; 80 uA
xm_out_n OUTP d1n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1.5 ad=23.2 as=23.2 pd=160.58 ps=160.58  ; matched to xm_out_p
xm_src_p OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8  ; 80 uA, 8 copies of the VBP diode, 8 fingers evaluated once
xm_src_n OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8  ; 8 fingers evaluated once

* Miller compensation
x_rz_p d1p zp VSS sky130_fd_pr__res_high_po_0p35 l=1.5  ; nulling resistor, near 1/gm of the output stage
x_rz_n d1n zn VSS sky130_fd_pr__res_high_po_0p35 l=1.5
x_cc_p zp OUTN sky130_fd_pr__cap_mim_m3_1 w=31.41 l=31.41  ; 2 pF sets the amplify-phase noise
x_cc_n zn OUTP sky130_fd_pr__cap_mim_m3_1 w=31.41 l=31.41

* common-mode control of the tail
* The sense device steers the other half of the tail through the mirror at pg, so a high
* output common mode raises the tail current and pulls the outputs down through the second stage.
xm_cm_ref_src cmref vbt VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  ; 20 uA, copy of the tail diode
xm_cm_ref cmref cmref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; sets the rest level of cmc
xm_cm_sense pg cmc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; copy of xm_cm_ref, 20 uA at rest
xm_cm_mirror pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; short, to keep the mirror pole above the loop
xm_tail_cm tail pg VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=7 m=7  ; steered half of the tail, 140 uA at rest, 7 fingers evaluated once

* switched-capacitor common-mode feedback
* The refresh caps join the outputs in PH1, so the amplify phase sees only the fixed caps.
* In PH2 they are charged to VCMO - cmref. The output-side switches take a PMOS beside the NMOS
* because the outputs come out of the operating point or a supply ramp near VDD, where an NMOS
* alone cannot pass them at ss_cold and the OTA stayed latched with its outputs high.
x_cm_fix_p OUTP cmc sky130_fd_pr__cap_mim_m3_1 w=9.93 l=9.93  ; 0.2 pF sense caps
x_cm_fix_n OUTN cmc sky130_fd_pr__cap_mim_m3_1 w=9.93 l=9.93
x_cm_div cmc VSS sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2  ; sets the common-mode loop gain
x_cm_sw_p sa_p sb_p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  ; 1.0 pF refresh caps, five times the sense caps so that a wrong start is cleared in a few clocks
x_cm_sw_n sa_n sb_n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xm_tr_op sa_p tr OUTP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_tr_op_p sa_p trb OUTP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_tr_on sa_n tr OUTN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_tr_on_p sa_n trb OUTN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_tr_cp sb_p tr cmc VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_tr_cn sb_n tr cmc VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cmc and cmref sit near 0.95 V at ss, -40 C with low R and C, where the lvt NMOS alone no
* longer passes them, so the sense-side switches are transmission gates too.
xm_tr_cp_p sb_p trb cmc VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_tr_cn_p sb_n trb cmc VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_rf_op sa_p rf VCMO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_rf_on sa_n rf VCMO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_rf_bp sb_p rf cmref VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_rf_bn sb_n rf cmref VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_rf_bp_p sb_p rfb cmref VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_rf_bn_p sb_n rfb cmref VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase buffers
xm_buf_tr_n tr PH1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_buf_tr_p tr PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_buf_trb_n trb PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_buf_trb_p trb PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_buf_rf_n rf PH2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_buf_rf_p rf PH2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_buf_rfb_n rfb PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_buf_rfb_p rfb PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota_add
