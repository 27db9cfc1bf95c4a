* BAMCO compression at 2.2 GHz, all segments on
.include $ROOT/benches/fixture.sp
* vntol: Newton stops at 100 uV on a node near 0 V instead of 1 uV, while reltol still sets the
* tolerance above 0.1 V. That takes 5% of the iterations out of a 40 ns transient. The slow
* bias benches keep the default, because the start-up ramp moved with it.
.option klu vntol=1e-4

.include $ROOT/benches/all_on.sp

.control
set num_threads=1
set appendwrite
option interp

* small-signal gain, from 1 V of differential EMF (-9.03 dBm available) to the 50 ohm load
ac lin 1 2.2g 2.2g
let gain_ss = 20 * log10(abs(v(rf_out))) + 9.0309
echo "gain_ss_db = $&gain_ss"

* The cells compress near 17.5 dBm of output at every corner, while the gain moves by several
* dB, so the six levels sit -14 to +6 dB around the input that this gain predicts.
let pin_predicted = 17.5 + 1 - gain_ss
set pin_predicted = $&pin_predicted
foreach offset -14 -7 -3 0 3 6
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
