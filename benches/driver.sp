* BAMCO driver and its networks loaded by the four cells: cell-gate swing at the driver's own 1 dB compression
.include $ROOT/benches/fixture.sp
.option klu vntol=1e-4

.include $ROOT/benches/all_on.sp
.save v(xdut.drv_p) v(xdut.drv_n) v(xdut.g1_p) v(xdut.g1_n)

.control
set num_threads=1
set appendwrite
option interp

* DC drop across the driver's drain feeds, from the operating point
op
let drop = v(vdd) - (v(xdut.drv_p) + v(xdut.drv_n)) / 2
echo "drop_v = $&drop"

* Per frequency, five levels of 20 ns, -16 to +5 dB around the input that would put 0.55 V on each cell
* gate on the small-signal gain. CI runs 2.2 GHz alone, and benches/driver_band.sp sets the band edges.
* The post script reads the runs in this order.
if $?driver_freqs = 0
  set driver_freqs = ( 2.2g )
end
foreach freq $driver_freqs
  alterparam amp = 0
  alterparam fin = $freq
  reset
  ac lin 1 $freq $freq
  let gate_gain = abs(v(xdut.g1_p) - v(xdut.g1_n))
  let pin_predicted = 10 * log10((1.1 / gate_gain)^2 / 800) + 30
  set pin_predicted = $&pin_predicted
  destroy all
  foreach offset -16 -4 -1 2 5
    let pin = $pin_predicted + $offset
    let amplitude = sqrt(800 * 10^((pin - 30) / 10))
    alterparam amp = $&amplitude
    reset
    tran 10p 20n 0 10p
    write driver.raw v(src_p) v(src_n) v(xdut.drv_p) v(xdut.drv_n) v(xdut.g1_p) v(xdut.g1_n) v(rf_out)
    destroy all
  end
end
.endc
.end
