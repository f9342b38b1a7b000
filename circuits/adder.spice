* Chopped SC amplifier, gain 8 on V1 + V2, bottom-plate sampled
.include ota_add.spice
.include sc_cell.spice
.subckt adder IN1P IN1N IN2P IN2N OUTP OUTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CH VCMI VCMO VBN VBP VDD VSS

* amplifier
x_ota xp xn OUTP OUTN VCMO VBN VBP PH1 PH1B PH2 PH2B VDD VSS ota_add

* capacitors and switches
x_cell_1 IN1P IN1N IN2P IN2N xp xn OUTP OUTN PH1 PH1B PH1EB PH2B CH VCMI VCMO VDD VSS
+ b1n b1p b2n b2p frp frn park sc_cell

.ends adder
