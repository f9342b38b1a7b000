Ranzo adder settling: the drawn adder in the amplify phase against the same netlist held there
.include circuits/bias.spice
.include circuits/clockgen.spice
.include circuits/adder.spice

* 0.01% of the adder's 5.4 mV output is 540 nV, so the tolerances are tight.
.options reltol=1e-6 vntol=1e-10 abstol=1e-15
* KLU, as in the whole-pair settling bench, because the default solver's gmin and source
* stepping fail at ff_cold since the OTA took its loads from the tail diode.
.option klu

* The plates step from -full scale to +full scale in the PH2 before the sample at 7.5 us, and
* the amplify phase under test starts at 8 us. Eight clocks bring the amplifiers' common mode
* and the bias references to their steady state, so the start no longer shows in the figures.
.param plate_cm=0.6
.param v1_before=-421u v2_before=-253u
.param v1_after=421u v2_after=253u
.param t_step=7.25u

* integrator tracking load, one 1 pF unit per side
* In PH1 the left plates are joined and the right plates sit at VCMI, where the integrator's
* summing nodes hold them, so every amplify phase starts on empty capacitors.
.subckt track_unit OUTP OUTN PH1 PH2 PH2E VCMI VSS
xfollow_p OUTP PH2 left_p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_n OUTN PH2 left_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjoin left_p PH1 left_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap_p left_p right_p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_n left_n right_n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xtrack_p right_p PH2E VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrack_n right_n PH2E VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsum_p right_p PH1 VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsum_n right_n PH1 VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_left_p left_p VSS 10f
cw_left_n left_n VSS 10f
cw_right_p right_p VSS 10f
cw_right_n right_n VSS 10f
.ends track_unit

* plate sense contact, 2 kOhm and 0.5 pF
.subckt contact SOURCE OUT
r SOURCE OUT 2k
c OUT 0 0.5p
.ends contact

* supply, bias, clock
vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp vbpc vcmi vcmo bias
* The clock starts high, where the summing nodes are reset and the operating point converges
* (from PH2 it fell back to ngspice's transient operating point, which took over 4 CPU-minutes
* at ff_cold).
* After eight pulses it stays low, so PH2 is held from 8 us on.
vclk clk_source 0 pwl(0 {vdd} 10n {vdd} 11n 0 0.5u 0 0.501u {vdd} 1u {vdd} 1.001u 0 1.5u 0 1.501u
+ {vdd} 2u {vdd} 2.001u 0 2.5u 0 2.501u {vdd} 3u {vdd} 3.001u 0 3.5u 0 3.501u {vdd} 4u {vdd} 4.001u
+ 0 4.5u 0 4.501u {vdd} 5u {vdd} 5.001u 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0 6.5u 0 6.501u {vdd}
+ 7u {vdd} 7.001u 0 7.5u 0 7.501u {vdd} 8u {vdd} 8.001u 0)
rclk clk_source clk 50
xclock clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 clockgen
vch ch_source 0 {vdd}
rch ch_source ch 1k
cwch ch 0 20f

* plates, one step between two samples
v1p s1p 0 pwl(0 {plate_cm+v1_before/2} {t_step} {plate_cm+v1_before/2} {t_step+2n} {plate_cm+v1_after/2})
v1n s1n 0 pwl(0 {plate_cm-v1_before/2} {t_step} {plate_cm-v1_before/2} {t_step+2n} {plate_cm-v1_after/2})
v2p s2p 0 pwl(0 {plate_cm+v2_before/2} {t_step} {plate_cm+v2_before/2} {t_step+2n} {plate_cm+v2_after/2})
v2n s2n 0 pwl(0 {plate_cm-v2_before/2} {t_step} {plate_cm-v2_before/2} {t_step+2n} {plate_cm-v2_after/2})
xk1p s1p in1p contact
xk1n s1n in1n contact
xk2p s2p in2p contact
xk2n s2n in2n contact
cw_in1p in1p 0 30f
cw_in1n in1n 0 30f
cw_in2p in2p 0 30f
cw_in2n in2n 0 30f

* adder on the plate nodes
xadd in1p in1n in2p in2n addp addn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ch vcmi vcmo vbn vbp vdd 0 adder
cw_addp addp 0 20f
cw_addn addn 0 20f

* integrator load, 1 pF per side
xload_add addp addn ph1 ph2 ph2e vcmi 0 track_unit

.control
set num_threads=1
save addp addn ph2 vdd

* Held run: it is the clocked circuit up to the end of the amplify phase under test, which
* then goes on for 5 us to give the final value.
tran 0.5n 13.1u 7.9u 2n
let vhalf = v(vdd)[0]/2
meas tran t_amp when v(ph2)=$&vhalf rise=1
let t_final = t_amp + 5u
let t_early = t_amp + 4u
let t_450 = t_amp + 450n
let t_held = t_amp + 50n
meas tran ph2_held_min min v(ph2) from=$&t_held to=$&t_final
let add_out = v(addp)-v(addn)
meas tran add_final find add_out at=$&t_final
meas tran add_early find add_out at=$&t_early
meas tran add_450 find add_out at=$&t_450
let add_tol = 1e-4*abs(add_final)
let add_err = abs(add_out-add_final)
meas tran add_settled when add_err=$&add_tol cross=last from=$&t_amp to=$&t_final

* checks: the clock must stop, and the held output must be flat over the last microsecond
let ok = 1
if ph2_held_min < vhalf
  echo "settling: PH2 fell in the held run, so the clock did not stop"
  let ok = 0
end
if abs(add_early-add_final) > 0.1*add_tol
  echo "settling: the held output still moves between 4 us and 5 us, so there is no final value"
  let ok = 0
end
* 0.6 to 1.2 times the gain of 8 on the stepped 674 uV
if add_final < 3.2m or add_final > 6.5m
  echo "settling: final output $&add_final V is not the stepped input times 8"
  let ok = 0
end

if ok > 0
  let settle_ns = (add_settled - t_amp)*1e9
  let error_450_pct = 100*(add_450 - add_final)/add_final
  echo "settle_ns = $&settle_ns"
  echo "error_450_pct = $&error_450_pct"
end
let add_final_mv = 1e3*add_final
let add_drift_uv = 1e6*(add_final-add_early)
echo "add_final_mv = $&add_final_mv"
echo "add_drift_uv = $&add_drift_uv"
.endc
.end
