Ranzo whole channel at zero field, 64 live clocks

.include circuits/bias.spice
.include circuits/clockgen.spice
.include circuits/plate_source.spice
.include circuits/spin_matrix.spice
.include circuits/hbridge.spice
.include circuits/ota_add.spice
.include circuits/ota_sub.spice
.include circuits/ota_int.spice
.include circuits/adder.spice
.include circuits/subtractor.spice
.include circuits/integrator.spice
.include circuits/comparator.spice
.include circuits/ranzo.spice
.include benches/hall_plate.spice
.include benches/coil.spice

.model ranzo_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ranzo_ctrl.vvp"]

* plates 2.5% apart in sensitivity, unequal offsets
.param test_mode=0 outside_mt=0 sens1=1.025 sens2=0.975 offset1_mt=10 offset2_mt=-7 icoil_ma=25
VFIELD bext 0 {outside_mt}
.include benches/channel_fixture.spice
.include benches/conversion_save.spice

.control
set num_threads=1
tran 2n 75.2u 0 20n
set wr_singlescale
set wr_vecnames
wrdata conversion.dat all
.endc
.end
