* BAMCO start-up: supplies ramped from 0 V over 1 us, no RF, all segments enabled
.include $ROOT/benches/fixture.sp
.param supply_start=0 supply_ramp=1u

Ven en 0 dc {vdd} pwl(0 0 1u {vdd})
Ren1 en en1 200
Ren2 en en2 200
Ren3 en en3 200
Ren4 en en4 200
.save v(xdut.xbias.degen) v(xdut.xbias.start) v(xdut.xbias.xcap.ws) v(xdut.xbias.xcap.start)

.control
set num_threads=1
set appendwrite
* the wanted state, forced by the fixture's nodeset, gives the value the ramp must reach
op
write startup.raw all
* a 2 ns step limit: with 5 ns the ramp stopped on a timestep too small at 547 ns at tt and ff_hot
tran 2n 3u 0 2n
write startup.raw all
.endc
.end
