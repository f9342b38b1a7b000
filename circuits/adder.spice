* Chopped SC amplifier, gain 8 on V1 + V2, bottom-plate sampled
.subckt adder IN1P IN1N IN2P IN2N OUTP OUTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CH VCMI VCMO VBN VBP VDD VSS

* amplifier
x_ota xp xn OUTP OUTN VCMO VBN VBP PH1 PH1B PH2 PH2B VDD VSS ota_add

* input capacitors, 8 units of 1 pF each
x_c1n_1 b1n xn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c1n_2 b1n xn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c1n_3 b1n xn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c1n_4 b1n xn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c1n_5 b1n xn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c1n_6 b1n xn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c1n_7 b1n xn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c1n_8 b1n xn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c1p_1 b1p xp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c1p_2 b1p xp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c1p_3 b1p xp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c1p_4 b1p xp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c1p_5 b1p xp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c1p_6 b1p xp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c1p_7 b1p xp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c1p_8 b1p xp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c2n_1 b2n xn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c2n_2 b2n xn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c2n_3 b2n xn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c2n_4 b2n xn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c2n_5 b2n xn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c2n_6 b2n xn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c2n_7 b2n xn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c2n_8 b2n xn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c2p_1 b2p xp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c2p_2 b2p xp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c2p_3 b2p xp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c2p_4 b2p xp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c2p_5 b2p xp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c2p_6 b2p xp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c2p_7 b2p xp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_c2p_8 b2p xp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* feedback capacitors, 1 unit each
x_cf_n_1 xn frp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_cf_p_1 xp frn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* sampling switches, straight and chopped
xm_s1n_s b1n g_str IN1P VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; about 250 Ohm against 8 pF, small beside the 2 kOhm contact
xm_s1n_c b1n g_chp IN1N VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_s1p_s b1p g_str IN1N VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_s1p_c b1p g_chp IN1P VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_s2n_s b2n g_str IN2P VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_s2n_c b2n g_chp IN2N VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_s2p_s b2p g_str IN2N VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_s2p_c b2p g_chp IN2P VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bottom plates shorted in PH2
xm_b1 b1n g_amp b1p VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; wide, its R with C_a plus C_bg sits in the loop
xm_b2 b2n g_amp b2p VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* bottom-plate common-mode caps
* The summing nodes float in PH2, so their common mode follows the outputs through C_f and the
* input pair's tail then closes a positive common-mode loop around the OTA. C_bg on every
* bottom plate ties that common mode down and keeps the loop well below the CMFB. C_bg samples
* the plate with C_a and its differential charge cancels through the PH2 short, so it adds no
* gain error, only plate load.
x_cbg1n_1 b1n VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_cbg1n_2 b1n VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_cbg1p_1 b1p VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_cbg1p_2 b1p VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_cbg2n_1 b2n VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_cbg2n_2 b2n VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_cbg2p_1 b2p VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
x_cbg2p_2 b2p VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* summing-node reset, opened early by PH1E
xm_top_n_n xn g_rst VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; sets the sampled charge
xm_top_n_p xn g_rstb VCMI VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_top_p_n xp g_rst VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_top_p_p xp g_rstb VCMI VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback capacitor reset
* In PH1 the output plate of C_f is parked on VCMO and the outputs are shorted together, so the
* charge on C_f never depends on what the open-loop OTA does while the plates are sampled.
xm_park_n_n frp g_ph1 VCMO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_park_n_p frp g_ph1b VCMO VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_park_p_n frn g_ph1 VCMO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_park_p_p frn g_ph1b VCMO VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_short_n OUTP g_ph1 OUTN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; keeps the open-loop outputs together
xm_short_p OUTP g_ph1b OUTN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback path in PH2
* The feedback switch sits inside the loop and its PMOS is off at VDD/2 and 1.62 V, so it is
* sized for ss_cold, where a narrower one put a pole near the loop crossover.
xm_fb_n_n frp g_amp OUTP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_fb_n_p frp g_ampb OUTP VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm_fb_p_n frn g_amp OUTN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_fb_p_p frn g_ampb OUTN VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* control buffers
xm_ch_b_n ch_n CH VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_ch_b_p ch_n CH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ch_t_n ch_p ch_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_ch_t_p ch_p ch_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_str_na g_str_b PH1 str_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_str_nb str_mid ch_p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_str_pa g_str_b PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_str_pb g_str_b ch_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_str_n g_str g_str_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_str_p g_str g_str_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_chp_na g_chp_b PH1 chp_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_chp_nb chp_mid ch_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_chp_pa g_chp_b PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_chp_pb g_chp_b ch_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_chp_n g_chp g_chp_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_chp_p g_chp g_chp_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_rst_n g_rst PH1EB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_rst_p g_rst PH1EB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_rstb_n g_rstb PH1E VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_rstb_p g_rstb PH1E VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_amp_n g_amp PH2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_amp_p g_amp PH2B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ampb_n g_ampb PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ampb_p g_ampb PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ph1_n g_ph1 PH1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ph1_p g_ph1 PH1B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ph1b_n g_ph1b PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ph1b_p g_ph1b PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
c_w_xn xn VSS 20f
c_w_xp xp VSS 20f
c_w_b1n b1n VSS 20f
c_w_b1p b1p VSS 20f
c_w_b2n b2n VSS 20f
c_w_b2p b2p VSS 20f
c_w_frp frp VSS 20f
c_w_frn frn VSS 20f
c_w_outp OUTP VSS 10f
c_w_outn OUTN VSS 10f
.ends adder
