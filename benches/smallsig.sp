* BAMCO S-parameters in each state, 0.1 to 10 GHz
.include $ROOT/benches/fixture.sp

* enables from gate-like sources, set per state below
Ven1 en1s 0 dc 0
Ven2 en2s 0 dc 0
Ven3 en3s 0 dc 0
Ven4 en4s 0 dc 0
Ren1 en1s en1 200
Ren2 en2s en2 200
Ren3 en3s en3 200
Ren4 en4s en4 200
.save v(load_src)

.control
set num_threads=1
set appendwrite
op
let on = v(vdd)
set on = $&on
foreach state 1 2 3 4
  alter ven1 dc = $on
  if $state ge 2
    alter ven2 dc = $on
  end
  if $state ge 3
    alter ven3 dc = $on
  end
  if $state ge 4
    alter ven4 dc = $on
  end

  * forward: 1 V differential EMF at the input, output terminated
  alter vsp acmag = 0.5
  alter vsn acmag = 0.5
  alter vload acmag = 0
  ac dec 20 0.1g 10g
  write smallsig.raw all

  * reverse: 1 V EMF behind the 50 ohm load, input terminated
  alter vsp acmag = 0
  alter vsn acmag = 0
  alter vload acmag = 1
  ac dec 20 0.1g 10g
  write smallsig.raw all
end
.endc
.end
