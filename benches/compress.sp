* BAMCO compression at 2.2 GHz, all segments on
.include $ROOT/benches/fixture.sp

.include $ROOT/benches/all_on.sp

.control
set num_threads=1
set appendwrite
option interp

* small-signal gain, for the record
ac lin 1 2.2g 2.2g
let gain_ss = 20 * log10(abs(v(rf_out))) + 9.0309
echo "gain_ss_db = $&gain_ss"

* The driver compresses first, near +4 dBm of input at every corner, while the output P1dB
* moves with the gain. So the levels sit -14 to +6 dB around a fixed input prediction.
foreach offset -14 -7 -3 0 3 6
  let pin = 4 + $offset
  let amplitude = sqrt(800 * 10^((pin - 30) / 10))
  alterparam amp = $&amplitude
  reset
  tran 10p 40n 0 10p
  write compress.raw all
  destroy all
end
.endc
.end
