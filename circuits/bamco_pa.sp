* bamco_pa: bias, input network, driver, interstage, four cells and the series combiner, with estimated wire loads
.include $ROOT/circuits/pa_input_match.sp
.include $ROOT/circuits/pa_interstage.sp
.include $ROOT/circuits/pa_combiner.sp

.subckt bamco_pa rf_inp rf_inn rf_out en1 en2 en3 en4 vdd vddpa vddh vss
Xbias vdd vddh vss iref_drv iref1 iref2 iref3 iref4 vcas_gate vcas_ref high_n high_p pa_bias
Xselect en1 en2 en3 en4 open1 open2 open3 open4 high_n high_p drop vdd vddh vss pa_select
Xinput rf_inp rf_inn gd_p gd_n iref_drv vss pa_input_match
Xdriver gd_p gd_n drv_p drv_n iref_drv vdd vss pa_driver

* driver to cells, about 300 um of M5 per branch
Xwire1 x_p x_n in1_p in1_n vss bamco_wire_in
Xwire2 x_p x_n in2_p in2_n vss bamco_wire_in
Xwire3 x_p x_n in3_p in3_n vss bamco_wire_in
Xwire4 x_p x_n in4_p in4_n vss bamco_wire_in

Xcell1 in1_p in1_n g1_p g1_n gb1 out1_p out1_n en1 iref1 vcas_gate drop open1 vdd vddh vss pa_cell
Xcell2 in2_p in2_n g2_p g2_n gb2 out2_p out2_n en2 iref2 vcas_gate drop open2 vdd vddh vss pa_cell
Xcell3 in3_p in3_n g3_p g3_n gb3 out3_p out3_n en3 iref3 vcas_gate drop open3 vdd vddh vss pa_cell
Xcell4 in4_p in4_n g4_p g4_n gb4 out4_p out4_n en4 iref4 vcas_gate drop open4 vdd vddh vss pa_cell

Xinter drv_p drv_n x_p x_n g1_p g1_n gb1 g2_p g2_n gb2 g3_p g3_n gb3 g4_p g4_n gb4 vss pa_interstage

* cell drains to the primaries, short wide straps
Cout1p out1_p vss 30f
Cout1n out1_n vss 30f
Cout2p out2_p vss 30f
Cout2n out2_n vss 30f
Cout3p out3_p vss 30f
Cout3n out3_n vss 30f
Cout4p out4_p vss 30f
Cout4n out4_n vss 30f

Xcombiner out1_p out1_n out2_p out2_n out3_p out3_n out4_p out4_n vddpa rf_out vss pa_combiner
.ends bamco_pa

* Wire estimates are plain R and C: they stand for metal, not for drawn devices.
.subckt bamco_wire_in a_p a_n b_p b_n vss
Rp a_p b_p 0.6
Rn a_n b_n 0.6
Cp b_p vss 60f
Cn b_n vss 60f
Cpn b_p b_n 15f
.ends bamco_wire_in
