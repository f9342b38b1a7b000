* adder with its OTA on the block outputs
.subckt adder IN1P IN1N IN2P IN2N OUTP OUTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CH VCMI VCMO VBN VBP VDD VSS
x_ota sum_p sum_n OUTP OUTN VCMO VBN VBP PH1 PH1B PH2 PH2B VDD VSS ota_add
c_in sum_p IN1P 8p
.ends adder
