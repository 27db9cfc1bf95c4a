* BAMCO compression at 2.2 GHz, all segments on
.include $ROOT/benches/fixture.sp

* enables held high through a gate-like source resistance
Ven en 0 {vdd}
Ren1 en en1 200
Ren2 en en2 200
Ren3 en en3 200
Ren4 en en4 200

.control
set num_threads=1
set appendwrite
option interp

* small-signal gain predicts where to put the drive levels
ac lin 1 2.2g 2.2g
let gain_ss = 20 * log10(abs(v(rf_out))) + 9.0309
echo "gain_ss_db = $&gain_ss"
* Levels sit -12 to +3 dB around the input that would give 14.5 dBm at 1 dB compression.
let pin_predicted = 14.5 + 1 - gain_ss
* shell variables outlive the plots that each reset and tran make
set pin_predicted = $&pin_predicted

foreach offset -12 -6 -3 -1 1 3
  let pin = $pin_predicted + $offset
  let amplitude = sqrt(800 * 10^((pin - 30) / 10))
  alterparam amp = $&amplitude
  reset
  tran 10p 40n 0 10p
  write compress.raw all
  destroy all
end
.endc
.end
