Ranzo edges: clock phase gaps and control edge margins
.include circuits/clockgen.spice

* supply and clock
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.5u 1.5n 1.5n 498.5n 1u)
rclk clk_src clk 50

xclock clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 clockgen

* local buffer gates and wiring of the other blocks
cph1 ph1 0 200f
cph1b ph1b 0 200f
cph1e ph1e 0 200f
cph1eb ph1eb 0 200f
cph2 ph2 0 200f
cph2b ph2b 0 200f
cph2e ph2e 0 200f
cph2eb ph2eb 0 200f

* controller outputs, re-timed after the first run
vctl1 ctl1_src 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
rctl1 ctl1_src ctl1 1k
cctl1 ctl1 0 20f
vctl2 ctl2_src 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)
rctl2 ctl2_src ctl2 1k
cctl2 ctl2 0 20f

.control
set num_threads=1
save ph1 ph2 ph1e ph2e ph1b ph2b ctl1 ctl2 vdd

* find the phase edges
tran 0.05n 3u
let vsupply = v(vdd)[0]
let vhalf = vsupply/2
let rise_ph1 = -1
let rise_ph2 = -1
meas tran rise_ph1 when v(ph1)=$&vhalf rise=2
meas tran rise_ph2 when v(ph2)=$&vhalf rise=2
if rise_ph1 < 0 | rise_ph2 < 0
  set first_run_failed
end
let edge1 = rise_ph2 + 2n
let edge2 = rise_ph1 + 2n

* controls 2 ns after the other phase rises
alter @vctl1[pulse] = [ 0 $&vsupply $&edge1 1n 1n 999n 2u ]
alter @vctl2[pulse] = [ 0 $&vsupply $&edge2 1n 1n 999n 2u ]
tran 0.05n 7u
let vsupply = v(vdd)[0]
let vhalf = vsupply/2
let vlow = 0.1*vsupply
let vhigh = 0.9*vsupply
let missing = 0

* gaps and early falls, third clock of the second run
let fall_ph1 = -1
let fall_ph2 = -1
meas tran fall_ph1 when v(ph1)=$&vhalf fall=3
meas tran fall_ph2 when v(ph2)=$&vhalf fall=3
let start1 = fall_ph1 - 100n
let start2 = fall_ph2 - 100n
let next_ph2 = -1
let next_ph1 = -1
let fall_ph1e = -1
let fall_ph2e = -1
meas tran next_ph2 when v(ph2)=$&vhalf rise=1 td=$&fall_ph1
meas tran next_ph1 when v(ph1)=$&vhalf rise=1 td=$&fall_ph2
meas tran fall_ph1e when v(ph1e)=$&vhalf fall=1 td=$&start1
meas tran fall_ph2e when v(ph2e)=$&vhalf fall=1 td=$&start2
if fall_ph1 < 0 | fall_ph2 < 0 | next_ph1 < 0 | next_ph2 < 0 | fall_ph1e < 0 | fall_ph2e < 0
  let missing = missing + 1
end
let gap12_ns = (next_ph2 - fall_ph1)*1e9
let gap21_ns = (next_ph1 - fall_ph2)*1e9
let early1_ns = (fall_ph1 - fall_ph1e)*1e9
let early2_ns = (fall_ph2 - fall_ph2e)*1e9

* slowest 10-90 edge of the phase outputs
let edge_ns = 0
foreach node ph1 ph2 ph1e ph2e ph1b ph2b
  let slew = -1
  meas tran slew trig v($node) val=$&vlow rise=3 targ v($node) val=$&vhigh rise=3
  if slew < 0
    let missing = missing + 1
  end
  let edge_ns = max(edge_ns, slew*1e9)
  let slew = -1
  meas tran slew trig v($node) val=$&vhigh fall=3 targ v($node) val=$&vlow fall=3
  if slew < 0
    let missing = missing + 1
  end
  let edge_ns = max(edge_ns, slew*1e9)
end

let min_margin_ns = 1000

* control margins, phase 1 controls against ph1
let count = 2
repeat 4
  let edge = -1
  meas tran edge when v(ctl1)=$&vhalf cross=$&count
  let window = edge - 0.9u
  let before = -1
  let after = -1
  let after_early = -1
  meas tran before when v(ph1)=$&vhalf fall=1 td=$&window
  meas tran after when v(ph1)=$&vhalf rise=1 td=$&edge
  meas tran after_early when v(ph1e)=$&vhalf rise=1 td=$&edge
  if edge < 0 | before < 0 | after < 0 | after_early < 0
    let missing = missing + 1
  end
  let min_margin_ns = min(min_margin_ns, (edge - before)*1e9)
  let min_margin_ns = min(min_margin_ns, (min(after, after_early) - edge)*1e9)
  let count = count + 1
end

* control margins, phase 2 controls against ph2
let count = 2
repeat 4
  let edge = -1
  meas tran edge when v(ctl2)=$&vhalf cross=$&count
  let window = edge - 0.9u
  let before = -1
  let after = -1
  let after_early = -1
  meas tran before when v(ph2)=$&vhalf fall=1 td=$&window
  meas tran after when v(ph2)=$&vhalf rise=1 td=$&edge
  meas tran after_early when v(ph2e)=$&vhalf rise=1 td=$&edge
  if edge < 0 | before < 0 | after < 0 | after_early < 0
    let missing = missing + 1
  end
  let min_margin_ns = min(min_margin_ns, (edge - before)*1e9)
  let min_margin_ns = min(min_margin_ns, (min(after, after_early) - edge)*1e9)
  let count = count + 1
end

* figures
if $?first_run_failed
  let missing = missing + 1
end
if missing > 0
  echo Error: edges found no edge for $&missing measurements
else
  print gap12_ns gap21_ns early1_ns early2_ns edge_ns min_margin_ns
end

.endc
.end
