* BAMCO quiescent supply power, all segments on, no RF
.include $ROOT/benches/fixture.sp
.param supply_start=0

* all on, then state 1 from 1.5 us, at the low cascode-gate level
Ven en 0 dc {vdd} pwl(0 0 100n {vdd})
Ven_upper en_upper 0 dc {vdd} pwl(0 0 100n {vdd} 1.5u {vdd} 1.502u 0)
Ren1 en en1 200
Ren2 en_upper en2 200
Ren3 en_upper en3 200
Ren4 en_upper en4 200
* each half's current is read across its winding resistance
.save v(xdut.xcombiner.p1a) v(xdut.xcombiner.p1b) v(xdut.xcombiner.p2a) v(xdut.xcombiner.p2b)
.save v(xdut.xcombiner.p3a) v(xdut.xcombiner.p3b) v(xdut.xcombiner.p4a) v(xdut.xcombiner.p4b)

.control
set num_threads=1
* from a ramp, not an operating point: the level shifters must settle on their own
tran 1n 2.3u 0 2n
write quiescent.raw all
let power_vdd = -v(vdd) * i(vdd)
let power_vddpa = -v(vddpa) * i(vpa)
let power_vddh = -v(vddh) * i(vh)
meas tran p_vdd avg power_vdd from=1.3u to=1.5u
meas tran p_vddpa avg power_vddpa from=1.3u to=1.5u
meas tran p_vddh avg power_vddh from=1.3u to=1.5u
let power_mw = 1000 * (p_vdd + p_vddpa + p_vddh)
let vdd_mw = 1000 * p_vdd
let vddpa_mw = 1000 * p_vddpa
let vddh_mw = 1000 * p_vddh
echo "power_mw = $&power_mw"
echo "vdd_mw = $&vdd_mw"
echo "vddpa_mw = $&vddpa_mw"
echo "vddh_mw = $&vddh_mw"
.endc
.end
