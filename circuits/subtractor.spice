* Chopped SC amplifier, gain 8 on V1 - V2, bottom-plate sampled
.include sc_cell.spice
.subckt subtractor IN1P IN1N IN2P IN2N OUTP OUTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CH VCMI VCMO VBN VBP VDD VSS

* amplifier
x_ota xp xn OUTP OUTN VCMO VBN VBP PH1 PH1B PH2 PH2B VDD VSS ota_sub

* 5 unit cells in parallel, so switch charge and time constants scale with the capacitors
* The second plate enters crossed, which makes the difference V1 - V2.
x_cell_1 IN1P IN1N IN2N IN2P xp xn OUTP OUTN PH1 PH1B PH1EB PH2B CH VCMI VCMO VDD VSS
+ b1n_1 b1p_1 b2n_1 b2p_1 frp_1 frn_1 park_1 sc_cell
x_cell_2 IN1P IN1N IN2N IN2P xp xn OUTP OUTN PH1 PH1B PH1EB PH2B CH VCMI VCMO VDD VSS
+ b1n_2 b1p_2 b2n_2 b2p_2 frp_2 frn_2 park_2 sc_cell
x_cell_3 IN1P IN1N IN2N IN2P xp xn OUTP OUTN PH1 PH1B PH1EB PH2B CH VCMI VCMO VDD VSS
+ b1n_3 b1p_3 b2n_3 b2p_3 frp_3 frn_3 park_3 sc_cell
x_cell_4 IN1P IN1N IN2N IN2P xp xn OUTP OUTN PH1 PH1B PH1EB PH2B CH VCMI VCMO VDD VSS
+ b1n_4 b1p_4 b2n_4 b2p_4 frp_4 frn_4 park_4 sc_cell
x_cell_5 IN1P IN1N IN2N IN2P xp xn OUTP OUTN PH1 PH1B PH1EB PH2B CH VCMI VCMO VDD VSS
+ b1n_5 b1p_5 b2n_5 b2p_5 frp_5 frn_5 park_5 sc_cell

* wire loads, with 20 fF on the summing nodes and 5 fF on the outputs for each cell
c_w_xp xp VSS 110f
c_w_xn xn VSS 110f
c_w_outp OUTP VSS 35f
c_w_outn OUTN VSS 35f
c_w_b1n_1 b1n_1 VSS 20f
c_w_b1p_1 b1p_1 VSS 20f
c_w_b2n_1 b2n_1 VSS 20f
c_w_b2p_1 b2p_1 VSS 20f
c_w_frp_1 frp_1 VSS 20f
c_w_frn_1 frn_1 VSS 20f
c_w_park_1 park_1 VSS 20f
c_w_b1n_2 b1n_2 VSS 20f
c_w_b1p_2 b1p_2 VSS 20f
c_w_b2n_2 b2n_2 VSS 20f
c_w_b2p_2 b2p_2 VSS 20f
c_w_frp_2 frp_2 VSS 20f
c_w_frn_2 frn_2 VSS 20f
c_w_park_2 park_2 VSS 20f
c_w_b1n_3 b1n_3 VSS 20f
c_w_b1p_3 b1p_3 VSS 20f
c_w_b2n_3 b2n_3 VSS 20f
c_w_b2p_3 b2p_3 VSS 20f
c_w_frp_3 frp_3 VSS 20f
c_w_frn_3 frn_3 VSS 20f
c_w_park_3 park_3 VSS 20f
c_w_b1n_4 b1n_4 VSS 20f
c_w_b1p_4 b1p_4 VSS 20f
c_w_b2n_4 b2n_4 VSS 20f
c_w_b2p_4 b2p_4 VSS 20f
c_w_frp_4 frp_4 VSS 20f
c_w_frn_4 frn_4 VSS 20f
c_w_park_4 park_4 VSS 20f
c_w_b1n_5 b1n_5 VSS 20f
c_w_b1p_5 b1p_5 VSS 20f
c_w_b2n_5 b2n_5 VSS 20f
c_w_b2p_5 b2p_5 VSS 20f
c_w_frp_5 frp_5 VSS 20f
c_w_frn_5 frn_5 VSS 20f
c_w_park_5 park_5 VSS 20f
.ends subtractor
