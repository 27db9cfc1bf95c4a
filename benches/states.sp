* BAMCO state stepping 1, 2, 3, 4, 3, 2, 1 in one run at a fixed saturating drive
.include $ROOT/benches/fixture.sp
.param dwell=40n edge=200p

* enables with real edges: en1 stays up, en2 to en4 step up and back down, one dwell each
Ven1 en1s 0 {vdd}
Ven2 en2s 0 pwl(0 0 {dwell} 0 {dwell + edge} {vdd} {6 * dwell} {vdd} {6 * dwell + edge} 0)
Ven3 en3s 0 pwl(0 0 {2 * dwell} 0 {2 * dwell + edge} {vdd} {5 * dwell} {vdd} {5 * dwell + edge} 0)
Ven4 en4s 0 pwl(0 0 {3 * dwell} 0 {3 * dwell + edge} {vdd} {4 * dwell} {vdd} {4 * dwell + edge} 0)
Ren1 en1s en1 200
Ren2 en2s en2 200
Ren3 en3s en3 200
Ren4 en4s en4 200
.save v(en2) v(en3) v(en4)

.control
set num_threads=1
option interp

* fixed drive, 4 dB past the input that would give 14.5 dBm at 1 dB compression with all on
op
let on = v(vdd)
set on = $&on
alter ven2 dc = $on
alter ven3 dc = $on
alter ven4 dc = $on
ac lin 1 2.2g 2.2g
let gain_ss = 20 * log10(abs(v(rf_out))) + 9.0309
let pin = 14.5 + 1 - gain_ss + 4
let amplitude = sqrt(800 * 10^((pin - 30) / 10))
alterparam amp = $&amplitude
reset

tran 10p 280n 0 10p
write states.raw all
.endc
.end
