* BAMCO unit cell alone: shorting-switch resistance when off, output capacitance when on
.include $ROOT/circuits/pa_interstage.sp
Vdd vdd 0 {vdd}
Vh vddh 0 {vddh}
Ven en 0 {vdd}
Ren en en_cell 200

* differential test source across the drains, centred on vdd as the centre tap holds them
Vop outp 0 dc {vdd} ac 0.5
Von outn 0 dc {vdd} ac 0.5 180
Rip inp 0 50
Rin inn 0 50

Xbias vdd vddh 0 iref_drv iref1 iref2 iref3 iref4 vcas_gate vcas_ref pa_bias
* the driver's bias diode
Xdrvload iref_drv iref_drv 0 0 sg13_hv_nmos w=13.4u l=0.45u ng=2 ad=2.55p as=4.56p pd=14.16u ps=28.16u
Xcell inp inn gp gn gbias outp outn en_cell iref1 vcas_gate vdd vddh 0 pa_cell
* the interstage inductor that closes the gate bias path
Xind gp gn gbias 0 pa_shunt_inductor
.nodeset v(xbias.ngate)=0.75 v(xbias.pgate)=0.75

.control
set num_threads=1
* on: capacitance and resistance across the drains at 2.2 GHz
op
let on = v(vdd)
set on = $&on
ac lin 1 2.2g 2.2g
let y = -i(vop)
let cout_ff = 1e15 * imag(y) / (2 * pi * 2.2e9)
let rout_ohm = 1 / real(y)
echo "cout_on_ff = $&cout_ff"
echo "rout_on_ohm = $&rout_ohm"

* off: the switch shorts the primary
alter ven dc = 0
ac lin 1 2.2g 2.2g
let y = -i(vop)
let switch_ohm = real(1 / y)
echo "switch_ron_ohm = $&switch_ohm"
.endc
.end
