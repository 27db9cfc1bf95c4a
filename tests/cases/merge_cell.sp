* pa_cell from one netlist of its extraction: AC gain and a compressed transient into a drain tank
.lib @MODELS@/cornerMOSlv.lib mos_tt
.lib @MODELS@/cornerMOShv.lib mos_tt
.lib @MODELS@/cornerRES.lib res_typ
.lib @MODELS@/cornerCAP.lib cap_typ
.include @NETLIST@
.include @ROOT@/circuits/pa_interstage.sp
.temp 27
.option method=gear rshunt=1e12
.param amp=0

Vdd vdd 0 1.5
Vh vddh 0 3.0
Ven en 0 1.5
Xrref vdd iref 0 rppd w=1u l=10u
Xrcg1 vddh vcas_gate 0 rppd w=1u l=10u
Xrcg2 vcas_gate 0 0 rppd w=1u l=20u

* 50 ohm a side into the coupling caps, the interstage coil at the gates
Vsp src_p 0 dc 0 ac 0.5 sin(0 {amp/2} 2.2g)
Vsn src_n 0 dc 0 ac 0.5 180 sin(0 {-amp/2} 2.2g)
Rsp src_p inp 50
Rsn src_n inn 50
Xcell inp inn gp gn gbias outp outn en iref vcas_gate 0 open vdd vddh 0 pa_cell
Xind gp gn gbias 0 pa_shunt_inductor

* drain tank near 2.2 GHz with 600 ohm across it
Lp outp vdd 3n
Ln outn vdd 3n
Ct outp outn 0.3p
Rt outp outn 600

.control
set num_threads=1
ac lin 1 2.2g 2.2g
let gain = 20 * log10(abs(v(outp) - v(outn)))
echo "ac_gain_db = $&gain"
alterparam amp = 1.2
reset
tran 10p 10n 0 10p
write @RAW@ time v(outp) v(outn)
.endc
.end
