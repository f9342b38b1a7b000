Ranzo settling: adder and subtractor outputs in the amplify phase
.include circuits/bias.spice
.include circuits/clockgen.spice
.include circuits/ota_add.spice
.include circuits/ota_sub.spice
.include circuits/adder.spice
.include circuits/subtractor.spice

* Tight tolerances, because 0.01% of the subtractor's 1.35 mV output is 135 nV.
.options reltol=1e-6 vntol=1e-10 abstol=1e-15

.param vcm_plate=0.5
.param v1_before=-421u v2_before=-253u
.param v1_after=421u v2_after=253u
.param t_step=7.25u

* integrator tracking load: a cap that follows the output in PH2 and is cleared in PH1
.subckt track_load OUT VREF PH1 PH1B PH2E PH2EB VDD VSS w_unit=22.21 units=1
xtn OUT PH2E top VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp OUT PH2EB top VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn top PH1 VREF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp top PH1B VREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc top VREF sky130_fd_pr__cap_mim_m3_1 w={w_unit*sqrt(units)} l={w_unit*sqrt(units)}
.ends track_load

* supply, bias and clock
vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp vbpc vcmi_bias vcmo_bias bias

* The bias block's own VDD/2 references are slow to recover from the summing-node charge at
* power-up, so the amplifiers take VCMI and VCMO from a 1 kOhm bench source here.
vcmi_src vcmi_s 0 {vdd/2}
rcmi vcmi_s vcmi 1k
ccmi vcmi 0 80p
vcmo_src vcmo_s 0 {vdd/2}
rcmo vcmo_s vcmo 1k
ccmo vcmo 0 20p
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_src clk 100
xclock clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 clockgen
vch ch_src 0 {vdd}
rch ch_src ch 1k

* plate sense contacts, 2 kOhm and 0.5 pF each
.subckt contact SRC OUT
r SRC OUT 2k
c OUT 0 0.5p
.ends contact
v1p s1p 0 pwl(0 {vcm_plate+v1_before/2} {t_step} {vcm_plate+v1_before/2} {t_step+2n} {vcm_plate+v1_after/2})
v1n s1n 0 pwl(0 {vcm_plate-v1_before/2} {t_step} {vcm_plate-v1_before/2} {t_step+2n} {vcm_plate-v1_after/2})
v2p s2p 0 pwl(0 {vcm_plate+v2_before/2} {t_step} {vcm_plate+v2_before/2} {t_step+2n} {vcm_plate+v2_after/2})
v2n s2n 0 pwl(0 {vcm_plate-v2_before/2} {t_step} {vcm_plate-v2_before/2} {t_step+2n} {vcm_plate-v2_after/2})
xk1p s1p in1p contact
xk1n s1n in1n contact
xk2p s2p in2p contact
xk2n s2n in2n contact

* amplifiers on the same plate nodes
xadd in1p in1n in2p in2n addp addn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ch vcmi vcmo vbn vbp vdd 0 adder
xsub in1p in1n in2p in2n subp subn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ch vcmi vcmo vbn vbp vdd 0 subtractor

* integrator tracking caps, 1 pF per side on the adder and 4 pF on the subtractor
xla_p addp vcmi ph1 ph1b ph2e ph2eb vdd 0 track_load units=1
xla_n addn vcmi ph1 ph1b ph2e ph2eb vdd 0 track_load units=1
xls_p subp vcmi ph1 ph1b ph2e ph2eb vdd 0 track_load units=4
xls_n subn vcmi ph1 ph1b ph2e ph2eb vdd 0 track_load units=4

.control
set num_threads=1
save addp addn subp subn ph2 ph2e vdd
tran 0.5n 8.6u 7.6u

* amplify phase after the step: PH2 rises at 8 us, the tracking caps let go at PH2E fall
let vhalf = v(vdd)[0]/2
meas tran t_amp when v(ph2)=$&vhalf rise=1
meas tran t_end when v(ph2e)=$&vhalf fall=1
let t_final = t_end - 1n

let add_out = v(addp)-v(addn)
let sub_out = v(subp)-v(subn)
meas tran add_final find add_out at=$&t_final
meas tran sub_final find sub_out at=$&t_final
let add_err = abs(add_out-add_final)
let sub_err = abs(sub_out-sub_final)
let add_tol = 1e-4*abs(add_final)
let sub_tol = 1e-4*abs(sub_final)
meas tran add_settled when add_err=$&add_tol cross=last from=$&t_amp to=$&t_final
meas tran sub_settled when sub_err=$&sub_tol cross=last from=$&t_amp to=$&t_final

let settle_ns = (add_settled - t_amp)*1e9
let sub_settle_ns = (sub_settled - t_amp)*1e9
echo "settle_ns = $&settle_ns"
echo "sub_settle_ns = $&sub_settle_ns"
.endc
.end
