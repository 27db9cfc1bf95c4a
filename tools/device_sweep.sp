* Device characterisation sweep: gm/ID, current density and fT against Vgs
.lib {pdk_models}/cornerMOSlv.lib mos_tt
.lib {pdk_models}/cornerMOShv.lib mos_tt
.temp {temp}
vd d 0 {vds}
vg g 0 dc 0 ac 1
XM1 d g 0 0 {device} w={width}u l={length}u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let step = {step}
let vgs = {vgs_min}
while vgs le {vgs_max} + step / 2
  alter vg dc = vgs
  ac lin 1 1e9 1e9
  let cgg = abs(imag(i(vg))) / (2 * pi * 1e9)
  let ids = abs(@n.xm1.n{device}[ids])
  let gm = @n.xm1.n{device}[gm]
  let gds = @n.xm1.n{device}[gds]
  echo "row $&vgs $&ids $&gm $&gds $&cgg"
  let vgs = vgs + step
end
.endc
.end
