* BAMCO model fit: four cells on one bias, each driven at its gates into the load of one state
.include $ROOT/circuits/bamco_pa.sp
.include @LOAD@
.param amp=0 fin=2.2g

Vdd vdd 0 {vdd}
Vh vddh 0 {vddh}
Ven ens 0 {vdd}
Ren ens en 200

* gate drive through about the driver's own output resistance and the driver-to-cell wire
Vsp src_p 0 dc 0 sin(0 {amp/2} {fin})
Vsn src_n 0 dc 0 sin(0 {-amp/2} {fin})

* states 1 and 2 run at the low cascode-gate level and states 3 and 4 at the high one, so cells 1
* and 2 take their reference and gate line from a bias held low and cells 3 and 4 from one held high
Xbias_low vdd vddh 0 iref_drv iref1 iref2 spare_low3 spare_low4 gate_low vcas_ref_low vddh 0 pa_bias
Xbias vdd vddh 0 spare_drv spare_high1 spare_high2 iref3 iref4 vcas_gate vcas_ref 0 vddh pa_bias
* the driver's bias diode
Xdrvload iref_drv iref_drv 0 0 sg13_hv_nmos w=13.4u l=0.45u ng=2 ad=2.55p as=4.56p pd=14.16u ps=28.16u

* cell N drives the load that each on cell sees in state N, the ammeters read its current and
* its own vddpa source its DC current
Rs1p src_p drv1_p 40
Rs1n src_n drv1_n 40
Xwire1 drv1_p drv1_n in1_p in1_n 0 bamco_wire_in
Xcell1 in1_p in1_n g1_p g1_n gb1 out1_p out1_n en iref1 gate_low 0 open1 vdd vddh 0 pa_cell
Xind1 g1_p g1_n gb1 0 pa_shunt_inductor
Cs1p out1_p 0 30f
Cs1n out1_n 0 30f
Vm1p out1_p load1_p 0
Vm1n out1_n load1_n 0
Xload1 load1_p load1_n vddpa1 0 model_load1
Vpa1 vddpa1 0 {vdd}

Rs2p src_p drv2_p 40
Rs2n src_n drv2_n 40
Xwire2 drv2_p drv2_n in2_p in2_n 0 bamco_wire_in
Xcell2 in2_p in2_n g2_p g2_n gb2 out2_p out2_n en iref2 gate_low 0 open2 vdd vddh 0 pa_cell
Xind2 g2_p g2_n gb2 0 pa_shunt_inductor
Cs2p out2_p 0 30f
Cs2n out2_n 0 30f
Vm2p out2_p load2_p 0
Vm2n out2_n load2_n 0
Xload2 load2_p load2_n vddpa2 0 model_load2
Vpa2 vddpa2 0 {vdd}

Rs3p src_p drv3_p 40
Rs3n src_n drv3_n 40
Xwire3 drv3_p drv3_n in3_p in3_n 0 bamco_wire_in
Xcell3 in3_p in3_n g3_p g3_n gb3 out3_p out3_n en iref3 vcas_gate 0 open3 vdd vddh 0 pa_cell
Xind3 g3_p g3_n gb3 0 pa_shunt_inductor
Cs3p out3_p 0 30f
Cs3n out3_n 0 30f
Vm3p out3_p load3_p 0
Vm3n out3_n load3_n 0
Xload3 load3_p load3_n vddpa3 0 model_load3
Vpa3 vddpa3 0 {vdd}

Rs4p src_p drv4_p 40
Rs4n src_n drv4_n 40
Xwire4 drv4_p drv4_n in4_p in4_n 0 bamco_wire_in
Xcell4 in4_p in4_n g4_p g4_n gb4 out4_p out4_n en iref4 vcas_gate 0 open4 vdd vddh 0 pa_cell
Xind4 g4_p g4_n gb4 0 pa_shunt_inductor
Cs4p out4_p 0 30f
Cs4n out4_n 0 30f
Vm4p out4_p load4_p 0
Vm4n out4_n load4_n 0
Xload4 load4_p load4_n vddpa4 0 model_load4
Vpa4 vddpa4 0 {vdd}

.nodeset v(xbias.ngate)=0.75 v(xbias.pgate)=0.75 v(xbias_low.ngate)=0.75 v(xbias_low.pgate)=0.75
.control
set num_threads=1
set appendwrite
option interp

* one run per gate drive level, each from the operating point
foreach emf @LEVELS@
  alterparam amp = $emf
  reset
  tran @STEP@ @STOP@ 0 @STEP@
  write @RAW@ time v(g1_p) v(g1_n) i(vm1p) i(vm1n) v(xload1.x.rl) i(vpa1) v(out1_p) v(out1_n) v(g2_p) v(g2_n) i(vm2p) i(vm2n) v(xload2.x.rl) i(vpa2) v(out2_p) v(out2_n) v(g3_p) v(g3_n) i(vm3p) i(vm3n) v(xload3.x.rl) i(vpa3) v(out3_p) v(out3_n) v(g4_p) v(g4_n) i(vm4p) i(vm4n) v(xload4.x.rl) i(vpa4) v(out4_p) v(out4_n) v(xcell1.vcas) v(xcell2.vcas) v(xcell3.vcas) v(xcell4.vcas)
  destroy all
end
.endc
.end
