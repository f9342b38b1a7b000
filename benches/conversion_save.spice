* Nodes that the conversion measurement reads
.save v(vdd) i(vsupply) v(xdut.ph2) v(xdut.stben) v(xdut.irst) v(xdut.d) v(xdut.intp) v(xdut.intn)
+ v(bext) v(done) v(count13) v(count12) v(count11) v(count10) v(count9) v(count8) v(count7)
+ v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
