* BAMCO model fit: the input network, the driver and the interstage loaded by the four cells of one state
.include $ROOT/circuits/bamco_pa.sp
.include @LOAD@
.param amp=0 fin=2.2g

Vdd vdd 0 {vdd}
Vpa vddpa 0 {vdd}
Vh vddh 0 {vddh}

Vsp src_p 0 dc 0 ac 0.5 sin(0 {amp/2} {fin})
Vsn src_n 0 dc 0 ac 0.5 180 sin(0 {-amp/2} {fin})
Rsp src_p rf_inp 50
Rsn src_n rf_inn 50

Xbias vdd vddh 0 iref_drv iref1 iref2 iref3 iref4 vcas_gate vcas_ref high_n high_p pa_bias
Xselect en1 en2 en3 en4 open1 open2 open3 open4 high_n high_p drop vdd vddh 0 pa_select
Xinput rf_inp rf_inn gd_p gd_n iref_drv 0 pa_input_match
Xdriver gd_p gd_n drv_p drv_n iref_drv vdd 0 pa_driver
Xwire1 x_p x_n in1_p in1_n 0 bamco_wire_in
Xwire2 x_p x_n in2_p in2_n 0 bamco_wire_in
Xwire3 x_p x_n in3_p in3_n 0 bamco_wire_in
Xwire4 x_p x_n in4_p in4_n 0 bamco_wire_in
Xcell1 in1_p in1_n g1_p g1_n gb1 out1_p out1_n en1 iref1 vcas_gate drop open1 vdd vddh 0 pa_cell
Xcell2 in2_p in2_n g2_p g2_n gb2 out2_p out2_n en2 iref2 vcas_gate drop open2 vdd vddh 0 pa_cell
Xcell3 in3_p in3_n g3_p g3_n gb3 out3_p out3_n en3 iref3 vcas_gate drop open3 vdd vddh 0 pa_cell
Xcell4 in4_p in4_n g4_p g4_n gb4 out4_p out4_n en4 iref4 vcas_gate drop open4 vdd vddh 0 pa_cell
Xinter drv_p drv_n x_p x_n g1_p g1_n gb1 g2_p g2_n gb2 g3_p g3_n gb3 g4_p g4_n gb4 0 pa_interstage
Cs1p out1_p 0 30f
Cs1n out1_n 0 30f
Cs2p out2_p 0 30f
Cs2n out2_n 0 30f
Cs3p out3_p 0 30f
Cs3n out3_n 0 30f
Cs4p out4_p 0 30f
Cs4n out4_n 0 30f

* each on cell sees its state's load, each off cell its own primary and tune cap
Xload1 out1_p out1_n vddpa 0 model_load1
Xload2 out2_p out2_n vddpa 0 model_load2
Xload3 out3_p out3_n vddpa 0 model_load3
Xload4 out4_p out4_n vddpa 0 model_load4

* enables through a gate-like source resistance
Ven1 en1s 0 {en1_level}
Ven2 en2s 0 {en2_level}
Ven3 en3s 0 {en3_level}
Ven4 en4s 0 {en4_level}
Ren1 en1s en1 200
Ren2 en2s en2 200
Ren3 en3s en3 200
Ren4 en4s en4 200
.nodeset v(xbias.ngate)=0.75 v(xbias.pgate)=0.75
.save v(g1_p) v(g1_n) v(src_p) v(src_n)

.control
set num_threads=1
set appendwrite
option interp

* small-signal gain from the differential EMF to the first cell's gates, 1.6 to 2.7 GHz
ac lin 23 1.6g 2.7g
write @RAW@ v(g1_p) v(g1_n) v(src_p) v(src_n)
destroy all

foreach emf @LEVELS@
  alterparam amp = $emf
  reset
  tran @STEP@ @STOP@ 0 @STEP@
  write @RAW@ time v(g1_p) v(g1_n) v(src_p) v(src_n)
  destroy all
end
.endc
.end
