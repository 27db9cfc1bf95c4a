* BAMCO state stepping 1, 2, 3, 4, 3, 2, 1 in one run at a fixed saturating drive
.include $ROOT/benches/fixture.sp
.option klu vntol=1e-4
.param dwell=30n edge=200p

* enables with real edges: en1 stays up, en2 to en4 step up and back down, one dwell each
Ven1 en1s 0 {vdd}
Ven2 en2s 0 dc 0 pwl(0 0 {dwell} 0 {dwell + edge} {vdd} {6 * dwell} {vdd} {6 * dwell + edge} 0)
Ven3 en3s 0 dc 0 pwl(0 0 {2 * dwell} 0 {2 * dwell + edge} {vdd} {5 * dwell} {vdd} {5 * dwell + edge} 0)
Ven4 en4s 0 dc 0 pwl(0 0 {3 * dwell} 0 {3 * dwell + edge} {vdd} {4 * dwell} {vdd} {4 * dwell + edge} 0)
Ren1 en1s en1 200
Ren2 en2s en2 200
Ren3 en3s en3 200
Ren4 en4s en4 200
.save v(en2) v(en3) v(en4) v(xdut.xcell1.swg) v(xdut.xcell2.swg) v(xdut.xcell3.swg) v(xdut.xcell4.swg)
.save v(xdut.high_n) v(xdut.high_p) v(xdut.drop) v(xdut.open1) v(xdut.open2) v(xdut.open3) v(xdut.open4)

.control
set num_threads=1
option interp

* the band bench's fixed drive of +10 dBm, about 11 dB past the input P1dB of tt, at every corner
let amplitude = sqrt(800 * 10^((10 - 30) / 10))
alterparam amp = $&amplitude
reset

* the low and the high cascode-gate level as the loop sets them, in states 1 and 4 at DC
op
write levels.raw v(xdut.vcas_ref)
let supply = v(vdd)
alter @ven2[dc] = $&supply
alter @ven3[dc] = $&supply
alter @ven4[dc] = $&supply
op
set appendwrite
write levels.raw v(xdut.vcas_ref)
unset appendwrite
alter @ven2[dc] = 0
alter @ven3[dc] = 0
alter @ven4[dc] = 0

tran 10p 210n 0 10p
write states.raw all
.endc
.end
