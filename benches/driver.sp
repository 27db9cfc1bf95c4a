* BAMCO driver loaded by the four cells: output swing at the driver's own 1 dB compression
.include $ROOT/benches/fixture.sp

Ven en 0 {vdd}
Ren1 en en1 200
Ren2 en en2 200
Ren3 en en3 200
Ren4 en en4 200
.save v(xdut.drv_p) v(xdut.drv_n)

.control
set num_threads=1
set appendwrite
option interp

* levels from 14 dB below to 9 dB above the input that would give 14.5 dBm at the amplifier's P1dB
ac lin 1 2.2g 2.2g
let gain_ss = 20 * log10(abs(v(rf_out))) + 9.0309
let pin_predicted = 14.5 + 1 - gain_ss
set pin_predicted = $&pin_predicted
foreach offset -14 -4 0 3 6 9
  let pin = $pin_predicted + $offset
  let amplitude = sqrt(800 * 10^((pin - 30) / 10))
  alterparam amp = $&amplitude
  reset
  tran 10p 40n 0 10p
  write driver.raw v(src_p) v(src_n) v(xdut.drv_p) v(xdut.drv_n) v(rf_out)
  destroy all
end
.endc
.end
