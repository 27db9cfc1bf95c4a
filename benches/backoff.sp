* BAMCO back-off: one segment to its P1dB and at the model's drive, then four segments at the same output, 2.2 GHz
.include $ROOT/benches/fixture.sp
.option klu vntol=1e-4
.param upper=0

* en1 always on, en2 to en4 follow the parameter upper
Ven1 en1s 0 {vdd}
Venu enus 0 {vdd * upper}
Ren1 en1s en1 200
Ren2 enus en2 200
Ren3 enus en3 200
Ren4 enus en4 200

.control
set num_threads=1
set appendwrite
option interp

* one segment: levels -14 to +6 dB around the input that its small-signal gain predicts for
* an output P1dB near 8 dBm
ac lin 1 2.2g 2.2g
let gain_ss = 20 * log10(abs(v(rf_out))) + 9.0309
echo "gain_one_db = $&gain_ss"
let pin_predicted = 8 + 1 - gain_ss
set pin_predicted = $&pin_predicted
destroy all
foreach offset -14 -7 -3 0 3 6
  let pin = $pin_predicted + $offset
  let amplitude = sqrt(800 * 10^((pin - 30) / 10))
  alterparam amp = $&amplitude
  reset
  tran 10p 40n 0 10p
  write backoff.raw all
  destroy all
end

* one segment at -5 dBm, the drive of the model's per-state check, for the stress in state 1
let amplitude = sqrt(800 * 10^((-5 - 30) / 10))
alterparam amp = $&amplitude
reset
tran 10p 16n 0 10p
write backoff.raw all
destroy all

* four segments: two levels, 5 dB below and 2 dB above the input that gives 8 dBm on the
* four-segment small-signal gain. Only the one-segment levels must last 40 ns, and at this drive
* the four segments settle from the RF onset well within their 20 ns.
alterparam upper = 1
alterparam amp = 0
reset
ac lin 1 2.2g 2.2g
let gain_ss = 20 * log10(abs(v(rf_out))) + 9.0309
echo "gain_four_db = $&gain_ss"
let pin_predicted = 8 - gain_ss
set pin_predicted = $&pin_predicted
foreach offset -5 2
  let pin = $pin_predicted + $offset
  let amplitude = sqrt(800 * 10^((pin - 30) / 10))
  alterparam amp = $&amplitude
  reset
  tran 10p 20n 0 10p
  write backoff.raw v(src_p) v(src_n) v(rf_out) v(vddpa) i(vpa)
  destroy all
end
.endc
.end
