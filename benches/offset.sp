Ranzo whole channel at zero field, 16 live clocks

* plates 2.5% apart in sensitivity, with unequal offsets
.param test_mode=0 sens1=1.025 sens2=0.975 offset1_mt=10 offset2_mt=-7 icoil_ma=25
VFIELD bext 0 0
.include benches/channel_harness.spice

.control
set num_threads=1
set xtrtol=3
tran 2n 27.2u 0 20n
set wr_singlescale
set wr_vecnames
wrdata conversion.dat all
.endc
.end
