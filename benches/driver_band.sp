* BAMCO driver bench at the band edges, 1.8 and 2.5 GHz, run outside CI by make driver_band
.control
set driver_freqs = ( 1.8g 2.5g )
.endc
.include $ROOT/benches/driver.sp
.end
