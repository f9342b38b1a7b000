* Four-phase spinning switch matrix with make-before-break bias path
.subckt spin_matrix A B C D ISRC OUTP OUTN S0 S90 S180 S270 VDD VSS

* The bias switches (p*_source) have their n-well at ISRC. With the well at VDD the body effect
* raised their threshold above the 1.0 V of gate drive left at ss_cold.

* phase 0: A to C, OUTP B, OUTN D
XNs0_in s0_b S0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input buffer
XPs0_in s0_b S0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs0_buf s0_on s0_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPs0_buf s0_on s0_b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNs0_dlys s0_late_slow s0_on VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the bias overlap
XPs0_dlys s0_late_slow s0_on VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCs0_dly s0_late_slow VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XNs0_dlyr s0_late s0_late_slow VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPs0_dlyr s0_late s0_late_slow VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs0_holda s0_holdb s0_on VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs0_holdb s0_holdb s0_late VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPs0_holda s0_holdb_stack s0_on VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPs0_holdb s0_holdb s0_late s0_holdb_stack VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNs0_en s0_bias s0_holdb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPs0_en s0_bias s0_holdb VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNs0_pdrv s0_pgate s0_bias VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drives 0.6 pF of switch gate
XPs0_pdrv s0_pgate s0_bias VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNs0_ndrv s0_ngate s0_pgate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPs0_ndrv s0_ngate s0_pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNs0_sdrv s0_sense s0_b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two 40 um sense gates
XPs0_sdrv s0_sense s0_b VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs0_source A s0_pgate ISRC ISRC sky130_fd_pr__pfet_01v8 W=500 L=0.15 ad=145 as=145 pd=1000.58 ps=1000.58 $ 100 Ohm at ss_cold with only 1.0 V of gate drive
Xs0_ground C s0_ngate VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 ad=29 as=29 pd=200.58 ps=200.58 $ 10 Ohm, keeps the plate bottom within 3 mV of VSS
Xs0_plus B s0_sense OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt, the sense level reaches 0.7 V; 76 Ohm there at ss_cold
Xs0_minus D s0_sense OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
Cs0_pgate s0_pgate VSS 10f
Cs0_ngate s0_ngate VSS 5f

* phase 90: B to D, OUTP C, OUTN A
XNs90_in s90_b S90 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPs90_in s90_b S90 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs90_buf s90_on s90_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPs90_buf s90_on s90_b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNs90_dlys s90_late_slow s90_on VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPs90_dlys s90_late_slow s90_on VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCs90_dly s90_late_slow VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XNs90_dlyr s90_late s90_late_slow VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPs90_dlyr s90_late s90_late_slow VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs90_holda s90_holdb s90_on VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs90_holdb s90_holdb s90_late VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPs90_holda s90_holdb_stack s90_on VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPs90_holdb s90_holdb s90_late s90_holdb_stack VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNs90_en s90_bias s90_holdb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPs90_en s90_bias s90_holdb VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNs90_pdrv s90_pgate s90_bias VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPs90_pdrv s90_pgate s90_bias VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNs90_ndrv s90_ngate s90_pgate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPs90_ndrv s90_ngate s90_pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNs90_sdrv s90_sense s90_b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPs90_sdrv s90_sense s90_b VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs90_source B s90_pgate ISRC ISRC sky130_fd_pr__pfet_01v8 W=500 L=0.15 ad=145 as=145 pd=1000.58 ps=1000.58
Xs90_ground D s90_ngate VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 ad=29 as=29 pd=200.58 ps=200.58
Xs90_plus C s90_sense OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xs90_minus A s90_sense OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
Cs90_pgate s90_pgate VSS 10f
Cs90_ngate s90_ngate VSS 5f

* phase 180: C to A, OUTP D, OUTN B
XNs180_in s180_b S180 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPs180_in s180_b S180 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs180_buf s180_on s180_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPs180_buf s180_on s180_b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNs180_dlys s180_late_slow s180_on VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPs180_dlys s180_late_slow s180_on VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCs180_dly s180_late_slow VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XNs180_dlyr s180_late s180_late_slow VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPs180_dlyr s180_late s180_late_slow VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs180_holda s180_holdb s180_on VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs180_holdb s180_holdb s180_late VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPs180_holda s180_holdb_stack s180_on VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPs180_holdb s180_holdb s180_late s180_holdb_stack VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNs180_en s180_bias s180_holdb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPs180_en s180_bias s180_holdb VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNs180_pdrv s180_pgate s180_bias VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPs180_pdrv s180_pgate s180_bias VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNs180_ndrv s180_ngate s180_pgate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPs180_ndrv s180_ngate s180_pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNs180_sdrv s180_sense s180_b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPs180_sdrv s180_sense s180_b VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs180_source C s180_pgate ISRC ISRC sky130_fd_pr__pfet_01v8 W=500 L=0.15 ad=145 as=145 pd=1000.58 ps=1000.58
Xs180_ground A s180_ngate VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 ad=29 as=29 pd=200.58 ps=200.58
Xs180_plus D s180_sense OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xs180_minus B s180_sense OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
Cs180_pgate s180_pgate VSS 10f
Cs180_ngate s180_ngate VSS 5f

* phase 270: D to B, OUTP A, OUTN C
XNs270_in s270_b S270 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPs270_in s270_b S270 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs270_buf s270_on s270_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPs270_buf s270_on s270_b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNs270_dlys s270_late_slow s270_on VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPs270_dlys s270_late_slow s270_on VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCs270_dly s270_late_slow VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XNs270_dlyr s270_late s270_late_slow VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPs270_dlyr s270_late s270_late_slow VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs270_holda s270_holdb s270_on VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs270_holdb s270_holdb s270_late VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPs270_holda s270_holdb_stack s270_on VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPs270_holdb s270_holdb s270_late s270_holdb_stack VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNs270_en s270_bias s270_holdb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPs270_en s270_bias s270_holdb VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNs270_pdrv s270_pgate s270_bias VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPs270_pdrv s270_pgate s270_bias VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNs270_ndrv s270_ngate s270_pgate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPs270_ndrv s270_ngate s270_pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNs270_sdrv s270_sense s270_b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPs270_sdrv s270_sense s270_b VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs270_source D s270_pgate ISRC ISRC sky130_fd_pr__pfet_01v8 W=500 L=0.15 ad=145 as=145 pd=1000.58 ps=1000.58
Xs270_ground B s270_ngate VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 ad=29 as=29 pd=200.58 ps=200.58
Xs270_plus A s270_sense OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xs270_minus C s270_sense OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
Cs270_pgate s270_pgate VSS 10f
Cs270_ngate s270_ngate VSS 5f

* wiring
C_isrc ISRC VSS 20f
C_outp OUTP VSS 20f
C_outn OUTN VSS 20f
.ends spin_matrix
