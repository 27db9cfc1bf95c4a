* BAMCO with vddh arriving 1 us after vdd, vddpa, the enables and the RF drive
.include $ROOT/benches/fixture.sp
.param supply_start=0 supply_ramp=100n vddh_hold=1.1u

* two cells enabled with the supplies, two held off, at the band and states benches' drive
Ven on 0 pwl(0 0 {supply_ramp} {vdd})
Ren1 on en1 200
Ren2 on en2 200
Ven34 en34 0 0
Ren3 en34 en3 200
Ren4 en34 en4 200

.control
set num_threads=1
option interp
let amplitude = sqrt(800 * 10^((10 - 30) / 10))
alterparam amp = $&amplitude
reset
tran 20p 1.4u 0 20p
write vddh_late.raw all
.endc
.end
