* Two-stage Miller OTA with switched-capacitor CMFB, sized for the integrator
.subckt ota_int INP INN OUTP OUTN VCMO VBN VBP PH1 PH1B PH2 PH2B VDD VSS

* local 10 uA references
* Every bias below runs from one weak-inversion PMOS diode, so the tail, the loads, the output
* sources and the CMFB reference keep their ratios across corners.
xm_ref_sink tb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; copy of the VBN diode
xm_tb_diode tb tb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 0.5 uA/um, leaves the tail 0.39 V at ss_cold
xm_ln_src vln tb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_ln_diode vln vln VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; same length as the loads
xm_cr_src vcr tb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_cr_diode vcr vcr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; CMFB reference, 0.53 to 0.61 V, passed by single NMOS switches

* input stage
* The pair sits in its own n-well at the tail, which saves its body effect in headroom.
xm_tail tail tb VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6  ; 40 uA
xm_in_p d1p INP tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
xm_in_n d1n INN tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
xm_load_p d1p vln VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; 30 uA
xm_load_n d1n vln VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58

* common-mode control
* The trims add 10 uA to each first-stage node, a third of the load current. At cmc = vcr the
* sense device copies the reference diode at twice its width and the stage balances.
xm_cm_sense pg cmc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; 20 uA at cmc = vcr
xm_cm_mirror pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_trim_p d1p pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 1:1 with half the mirror, pole far above the loop
xm_trim_n d1n pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
* The cascodes lift the second stage's output resistance to that of the PMOS sources, which
* the 80 dB at ss_hot needs. vcas leaves the lvt drivers 0.19 to 0.27 V.
xm_cas_src vcas tb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_cas_diode vcas vcas VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_out_p xp d1p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6  ; 60 uA, holds d1 near 0.55 V
xm_out_n xn d1n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
xm_cas_p OUTP vcas xp VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xm_cas_n OUTN vcas xn VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xm_src_p OUTP tb VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.6 ps=240.6  ; 60 uA
xm_src_n OUTN tb VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.6 ps=240.6

* Miller compensation
x_rz_p d1p zp VSS sky130_fd_pr__res_high_po_0p35 l=2
x_rz_n d1n zn VSS sky130_fd_pr__res_high_po_0p35 l=2
x_cc_p zp OUTP sky130_fd_pr__cap_mim_m3_1 w=24 l=24
x_cc_n zn OUTN sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* switched-capacitor common-mode feedback
* The refresh caps join the outputs in PH1 and recharge to VCMO - vcr in PH2, so the hold phase,
* in which the comparator reads the outputs, sees no switching load.
x_cs_p OUTP cmc sky130_fd_pr__cap_mim_m3_1 w=10 l=10
x_cs_n OUTN cmc sky130_fd_pr__cap_mim_m3_1 w=10 l=10
x_cr_p sa_p sb_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
x_cr_n sa_n sb_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xm_sw_op sa_p PH1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; lvt, the outputs swing to 0.75 V
xm_sw_on sa_n PH1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_sw_cp sb_p PH1 cmc VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_sw_cn sb_n PH1 cmc VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_sw_rp sa_p PH2 VCMO VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_sw_rn sa_n PH2 VCMO VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_sw_bp sb_p PH2 vcr VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_sw_bn sb_n PH2 vcr VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up level of cmc
* An off lvt device from cmc to vcr gives cmc a DC level for the operating point and leaks far
* less than the refresh caps move in one clock.
xm_cm_park cmc vcr vcr VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
c_w_d1p d1p VSS 10f
c_w_d1n d1n VSS 10f
c_w_outp OUTP VSS 20f
c_w_outn OUTN VSS 20f
c_w_cmc cmc VSS 5f
c_w_pg pg VSS 5f
c_w_tail tail VSS 10f
c_w_tb tb VSS 5f
c_w_sap sa_p VSS 2f
c_w_san sa_n VSS 2f
c_w_sbp sb_p VSS 2f
c_w_sbn sb_n VSS 2f
.ends ota_int
