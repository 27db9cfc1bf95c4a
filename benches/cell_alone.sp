* BAMCO unit cell alone: shorting-switch resistance of a disabled cell
.include $ROOT/circuits/pa_interstage.sp
Vdd vdd 0 {vdd}
Vh vddh 0 {vddh}
Ven en 0 0
Ren en en_cell 200

* differential test source across the drains, centred on vdd as the centre tap holds them
Vop outp 0 dc {vdd} ac 0.5
Von outn 0 dc {vdd} ac 0.5 180
Rip inp 0 50
Rin inn 0 50

* reference current and cascode-gate level from kit resistors in place of pa_bias
Xrref vdd iref_cell 0 rppd w=1u l=10u
Xrcg1 vddh vcas_gate 0 rppd w=1u l=10u
Xrcg2 vcas_gate 0 0 rppd w=1u l=20u

Xcell inp inn gp gn gbias outp outn en_cell iref_cell vcas_gate vdd vddh 0 pa_cell
* the interstage inductor that closes the gate bias path
Xind gp gn gbias 0 pa_shunt_inductor

.control
set num_threads=1
op
ac lin 1 2.2g 2.2g
let y = -i(vop)
let switch_ohm = real(1 / y)
echo "switch_ron_ohm = $&switch_ohm"
.endc
.end
