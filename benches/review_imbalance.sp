Ranzo whole channel at 10 mT with the plates' S I apart by 3%

* plate 1 carries 3% more S I than plate 2, as a 3% plate current imbalance would give
.param test_mode=0 sens1=1.03 sens2=1.0 offset1_mt=10 offset2_mt=-7 icoil_ma=25
VFIELD bext 0 10
.include benches/channel_harness.spice

.control
set num_threads=1
set xtrtol=3
tran 2n 139.2u 0 20n
set wr_singlescale
set wr_vecnames
wrdata conversion.dat all
.endc
.end
