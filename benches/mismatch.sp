* BAMCO mismatch sample near P1dB: current split of each cell's halves and second harmonic
.include $ROOT/benches/fixture.sp
.option klu vntol=1e-4

.include $ROOT/benches/all_on.sp

* The halves' currents are read across the winding resistances of the combiner model.
.save v(xdut.xcombiner.p1a) v(xdut.xcombiner.p1b) v(xdut.xcombiner.p2a) v(xdut.xcombiner.p2b)
.save v(xdut.xcombiner.p3a) v(xdut.xcombiner.p3b) v(xdut.xcombiner.p4a) v(xdut.xcombiner.p4b)
.save v(xdut.out1_p) v(xdut.out1_n) v(xdut.out2_p) v(xdut.out2_n)
.save v(xdut.out3_p) v(xdut.out3_n) v(xdut.out4_p) v(xdut.out4_n)

.control
set num_threads=1
option interp

* drive at the input that gives 17.5 dBm on the small-signal gain, near P1dB
ac lin 1 2.2g 2.2g
let pin = 17.5 - (20 * log10(abs(v(rf_out))) + 9.0309)
let amplitude = sqrt(800 * 10^((pin - 30) / 10))
set amplitude = $&amplitude
destroy all
alterparam amp = $amplitude
reset
tran 10p 40n 0 10p
write mismatch.raw all
.endc
.end
