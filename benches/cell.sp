* BAMCO unit cell alone: shorting-switch resistance when off, output capacitance when on
Xbias vdd vddh 0 iref_drv iref_cell iref2 iref3 iref4 vcas_gate vcas_ref 0 vddh pa_bias
* the driver's bias diode
Xdrvload iref_drv iref_drv 0 0 sg13_hv_nmos w=13.4u l=0.45u ng=2 ad=2.55p as=4.56p pd=14.16u ps=28.16u
.nodeset v(xbias.ngate)=0.75 v(xbias.pgate)=0.75

* on: capacitance and resistance across the drains at 2.2 GHz
* ngspice runs the .control blocks in the order they stand, so this one stays above the include,
* whose block turns the cell off.
.control
set num_threads=1
ac lin 1 2.2g 2.2g
let y = -i(vop)
let cout_ff = 1e15 * imag(y) / (2 * pi * 2.2e9)
let rout_ohm = 1 / real(y)
echo "cout_on_ff = $&cout_ff"
echo "rout_on_ohm = $&rout_ohm"
.endc

.include $ROOT/benches/cell_switch.inc
.end
