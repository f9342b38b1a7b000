* Chopped SC amplifier, gain 8 on V1 - V2, bottom-plate sampled
.include sc_cell.spice
.subckt subtractor IN1P IN1N IN2P IN2N OUTP OUTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CH VCMI VCMO VBN VBP VDD VSS

* amplifier
x_ota xp xn OUTP OUTN VCMO VBN VBP PH1 PH1B PH2 PH2B VDD VSS ota_sub

* 5 unit cells in parallel, so switch charge and time constants scale with the capacitors
* The second plate enters crossed, which makes the difference V1 - V2.
x_cell_1 IN1P IN1N IN2N IN2P xp xn OUTP OUTN PH1 PH1B PH1EB PH2B CH VCMI VCMO VDD VSS sc_cell
x_cell_2 IN1P IN1N IN2N IN2P xp xn OUTP OUTN PH1 PH1B PH1EB PH2B CH VCMI VCMO VDD VSS sc_cell
x_cell_3 IN1P IN1N IN2N IN2P xp xn OUTP OUTN PH1 PH1B PH1EB PH2B CH VCMI VCMO VDD VSS sc_cell
x_cell_4 IN1P IN1N IN2N IN2P xp xn OUTP OUTN PH1 PH1B PH1EB PH2B CH VCMI VCMO VDD VSS sc_cell
x_cell_5 IN1P IN1N IN2N IN2P xp xn OUTP OUTN PH1 PH1B PH1EB PH2B CH VCMI VCMO VDD VSS sc_cell

* wire loads
c_w_xp xp VSS 10f
c_w_xn xn VSS 10f
c_w_outp OUTP VSS 10f
c_w_outn OUTN VSS 10f
.ends subtractor
