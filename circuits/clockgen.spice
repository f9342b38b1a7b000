* clockgen: non-overlapping two-phase clock with early-falling copies
.subckt clockgen CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB VDD VSS

* clock input buffer
Xin1n clk_inv CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small input load on the bench clock line
Xin1p clk_inv CLK VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin2n clk_buf clk_inv VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xin2p clk_buf clk_inv VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 1 start gate
Xgo1pa go1 clk_inv go1_x VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ phase 1 may start only after phase 2 has been low for one hold delay
Xgo1pb go1_x hold2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgo1na go1 clk_inv VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgo1nb go1 hold2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xea1n early1_inv go1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xea1p early1_inv go1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xeb1n early1 early1_inv VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the ramp resistor and the early gate
Xeb1p early1 early1_inv VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase 1 ramp delay
XR1 early1 ramp1 VSS sky130_fd_pr__res_high_po_0p35 L=29 $ with the MIM below sets how early PH1E falls, about 3.9 ns at tt
XC1 ramp1 VSS sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5
Xla1n late1_inv ramp1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong nmos lowers the trip point, which shortens the falling ramp at the slow corners
Xla1p late1_inv ramp1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlb1n late1 late1_inv VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlb1p late1 late1_inv VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 1 outputs
Xna1na ph1_nand VDD na1_x VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ top input tied high to match the early gate's rising edge
Xna1nb na1_x late1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xna1pa ph1_nand VDD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xna1pb ph1_nand late1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xne1na ph1e_nand early1 ne1_x VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xne1nb ne1_x late1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xne1pa ph1e_nand early1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xne1pb ph1e_nand late1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoa1n PH1 ph1_nand VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 200 fF load, edges well under 1 ns
Xoa1p PH1 ph1_nand VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xob1n ph1_mid ph1_nand VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xob1p ph1_mid ph1_nand VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoc1n PH1B ph1_mid VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xoc1p PH1B ph1_mid VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xoe1n PH1E ph1e_nand VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xoe1p PH1E ph1e_nand VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xof1n ph1e_mid ph1e_nand VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xof1p ph1e_mid ph1e_nand VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xog1n PH1EB ph1e_mid VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xog1p PH1EB ph1e_mid VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* phase 1 hold-off for the other phase
XRH1 PH1 hold1_ramp VSS sky130_fd_pr__res_high_po_0p35 L=70 $ sets most of the non-overlap gap
XCH1 hold1_ramp VSS sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5
Xhf1n hold1_inv PH1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold rises with the phase itself, so only the falling ramp is timed
Xha1n hold1_inv hold1_ramp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhf1p hold1_x PH1 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked pair matches the trip point of the former W=2 inverter
Xha1p hold1_inv hold1_ramp hold1_x VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xhb1n hold1 hold1_inv VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhb1p hold1 hold1_inv VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 2 start gate
Xgo2pa go2 clk_buf go2_x VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ phase 2 may start only after phase 1 has been low for one hold delay
Xgo2pb go2_x hold1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgo2na go2 clk_buf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgo2nb go2 hold1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xea2n early2_inv go2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xea2p early2_inv go2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xeb2n early2 early2_inv VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the ramp resistor and the early gate
Xeb2p early2 early2_inv VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase 2 ramp delay
XR2 early2 ramp2 VSS sky130_fd_pr__res_high_po_0p35 L=29 $ with the MIM below sets how early PH2E falls, about 3.9 ns at tt
XC2 ramp2 VSS sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5
Xla2n late2_inv ramp2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong nmos lowers the trip point, which shortens the falling ramp at the slow corners
Xla2p late2_inv ramp2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlb2n late2 late2_inv VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlb2p late2 late2_inv VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 2 outputs
Xna2na ph2_nand VDD na2_x VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ top input tied high to match the early gate's rising edge
Xna2nb na2_x late2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xna2pa ph2_nand VDD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xna2pb ph2_nand late2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xne2na ph2e_nand early2 ne2_x VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xne2nb ne2_x late2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xne2pa ph2e_nand early2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xne2pb ph2e_nand late2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoa2n PH2 ph2_nand VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 200 fF load, edges well under 1 ns
Xoa2p PH2 ph2_nand VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xob2n ph2_mid ph2_nand VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xob2p ph2_mid ph2_nand VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoc2n PH2B ph2_mid VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xoc2p PH2B ph2_mid VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xoe2n PH2E ph2e_nand VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xoe2p PH2E ph2e_nand VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xof2n ph2e_mid ph2e_nand VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xof2p ph2e_mid ph2e_nand VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xog2n PH2EB ph2e_mid VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xog2p PH2EB ph2e_mid VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* phase 2 hold-off for the other phase
XRH2 PH2 hold2_ramp VSS sky130_fd_pr__res_high_po_0p35 L=70 $ sets most of the non-overlap gap
XCH2 hold2_ramp VSS sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5
Xhf2n hold2_inv PH2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xha2n hold2_inv hold2_ramp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhf2p hold2_x PH2 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xha2p hold2_inv hold2_ramp hold2_x VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xhb2n hold2 hold2_inv VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhb2p hold2 hold2_inv VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
Cw1 go1 VSS 5f
Cw2 early1 VSS 5f
Cw3 late1 VSS 5f
Cw4 hold1 VSS 5f
Cw5 ph1_nand VSS 5f
Cw6 ph1e_nand VSS 5f
Cw7 go2 VSS 5f
Cw8 early2 VSS 5f
Cw9 late2 VSS 5f
Cw10 hold2 VSS 5f
Cw11 ph2_nand VSS 5f
Cw12 ph2e_nand VSS 5f
.ends clockgen
