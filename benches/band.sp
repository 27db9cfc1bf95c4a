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

* The post script reads the runs in this order, each over its last 10 ns. At ss_hot the 22 ns runs
* with a 10 ps limit of before read 2.5 GHz 0.21 dB under a 40 ns run. With a step limit of 1/128
* of the period, halving it moved the deviation by 0.0013 dB at ss_hot with bcs passives, the
* worst crossing.
foreach freq 2.2e9 1.8e9 2.5e9
  alterparam amp = $amplitude
  alterparam fin = $freq
  reset
  let tmax = 1 / (128 * $freq)
  set tmax = $&tmax
  tran $tmax 40n 0 $tmax
  write band.raw all
  destroy all
end
.endc
.end
