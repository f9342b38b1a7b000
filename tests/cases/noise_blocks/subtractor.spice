* subtractor whose OTA drives inner nets, not the block outputs
.subckt subtractor IN1P IN1N IN2P IN2N OUTP OUTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CH VCMI VCMO VBN VBP VDD VSS
x_ota xp xn op on VCMO VBN VBP PH1 PH1B PH2 PH2B VDD VSS ota_sub
.ends subtractor
