* BAMCO driver loaded by the four cells: output swing at the driver's own 1 dB compression
.include $ROOT/benches/fixture.sp

.include $ROOT/benches/all_on.sp
.save v(xdut.drv_p) v(xdut.drv_n)

.control
set num_threads=1
set appendwrite
option interp

* levels -14 to +6 dB around +1 dBm of input, where the driver compresses at tt
foreach offset -14 -7 -3 0 3 6
  let pin = 1 + $offset
  let amplitude = sqrt(800 * 10^((pin - 30) / 10))
  alterparam amp = $&amplitude
  reset
  tran 10p 40n 0 10p
  write driver.raw v(src_p) v(src_n) v(xdut.drv_p) v(xdut.drv_n) v(rf_out)
  destroy all
end
.endc
.end
