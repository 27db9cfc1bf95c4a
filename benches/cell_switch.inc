* BAMCO unit cell on a test source across its drains, and its shorting switch when off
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

Xcell inp inn gp gn gbias outp outn en_cell iref_cell vcas_gate 0 open_en_cell vdd vddh 0 pa_cell
* the interstage inductor that closes the gate bias path
Xind gp gn gbias 0 pa_shunt_inductor

.control
set num_threads=1
* off: the switch shorts the primary
alter ven dc = 0
ac lin 1 2.2g 2.2g
let y = -i(vop)
let switch_ohm = real(1 / y)
echo "switch_ron_ohm = $&switch_ohm"
.endc
