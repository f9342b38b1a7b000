* One unit of the bottom-plate-sampled amplifier: 8 pF per side per plate, 1 pF of feedback
* No wire loads here: the adder is drawn, and the subtractor puts its own on the plate ports.
.subckt sc_cell IN1P IN1N IN2P IN2N XP XN OUTP OUTN PH1 PH1B PH1EB PH2B CH VCMI VCMO VDD VSS
+ b1n b1p b2n b2p frp frn park

* input capacitors, 8 units of 1 pF on each bottom plate
* Each plate's units are one instance with m and mult, as for parallel transistor fingers.
x_c1n b1n XN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=8 m=8
x_c1p b1p XP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=8 m=8
x_c2n b2n XN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=8 m=8
x_c2p b2p XP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=8 m=8

* feedback capacitors
x_cf_n XN frp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_cf_p XP frn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* sampling switches, straight and chopped
* lvt, because the plate common mode reaches 0.7 V, where a core NMOS is nearly off at ss_cold.
xm_s1n_s b1n g_str IN1P VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; about 150 Ohm at 0.7 V, ss_cold
xm_s1n_c b1n g_chp IN1N VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_s1p_s b1p g_str IN1N VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_s1p_c b1p g_chp IN1P VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_s2n_s b2n g_str IN2P VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_s2n_c b2n g_chp IN2N VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_s2p_s b2p g_str IN2N VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_s2p_c b2p g_chp IN2P VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bottom plates joined and parked in PH2
* The park node is a 4 pF reservoir that is held at VCMO in PH1 and shares its charge with the
* joined bottom plates in PH2, so they land between the plate common mode and VCMO in every clock
* and the summing nodes' common mode is defined while the OTA amplifies. A floating reservoir
* kept the charge of a bad clock and latched the amplifier at ss_cold.
xm_b1 b1n g_amp b1p VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; carries the signal charge
xm_b2 b2n g_amp b2p VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_pk_b1n b1n g_amp park VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_pk_b1p b1p g_amp park VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_pk_b2n b2n g_amp park VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_pk_b2p b2p g_amp park VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_pk_rst park g_ph1 VCMO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
x_cpark park VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=4 m=4  ; 4 pF reservoir

* summing-node reset, opened early by PH1E
xm_rst_n XN g_rst VCMI VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; about 200 Ohm at 0.45 V, ss_cold
xm_rst_p XP g_rst VCMI VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* feedback capacitor reset
* In PH1 the output plate of C_f is parked on VCMO and the outputs are shorted together, so the
* charge on C_f never depends on what the open-loop OTA does while the plates are sampled.
xm_fpk_p frp g_ph1 VCMO VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_fpk_n frn g_ph1 VCMO VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_short OUTP g_ph1 OUTN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback path in PH2
xm_fb_p frp g_amp OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; inside the loop, lvt for margin above VCMO
xm_fb_n frn g_amp OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* switch drivers
xm_ch_b_n ch_n CH VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_ch_b_p ch_n CH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ch_t_n ch_p ch_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_ch_t_p ch_p ch_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_str_na g_str_b PH1 str_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_str_nb str_mid ch_p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_str_pa g_str_b PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_str_pb g_str_b ch_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_str_n g_str g_str_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_str_p g_str g_str_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_chp_na g_chp_b PH1 chp_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_chp_nb chp_mid ch_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_chp_pa g_chp_b PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_chp_pb g_chp_b ch_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_chp_n g_chp g_chp_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_chp_p g_chp g_chp_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_drst_n g_rst PH1EB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_drst_p g_rst PH1EB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_dph1_n g_ph1 PH1B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_dph1_p g_ph1 PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_damp_n g_amp PH2B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_damp_p g_amp PH2B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends sc_cell
