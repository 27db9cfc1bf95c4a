* BAMCO saturated output at 1.8, 2.2 and 2.5 GHz at one fixed drive, all segments on
.include $ROOT/benches/fixture.sp
.option klu vntol=1e-4

.include $ROOT/benches/all_on.sp

.control
set num_threads=1
set appendwrite
option interp

* fixed drive of +10 dBm, about 11 dB past the input P1dB of tt (-0.9 dBm), the same at every
* corner and frequency; at +6 dBm the cells were not saturated at 2.5 GHz at ss_hot (their drains
* stayed 0.58 V from ground at the bottom of the swing)
let amplitude = sqrt(800 * 10^((10 - 30) / 10))
set amplitude = $&amplitude

* The post script reads the runs in this order. 22 ns is the shortest run whose last 20 periods
* at 1.8 GHz read within 0.02 dB of a 40 ns run at ss_hot, where the RF onset settles slowest.
foreach freq 2.2g 1.8g 2.5g
  alterparam amp = $amplitude
  alterparam fin = $freq
  reset
  tran 10p 22n 0 10p
  write band.raw all
  destroy all
end
.endc
.end
