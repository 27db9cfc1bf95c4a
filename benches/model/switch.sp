* BAMCO model fit: a cell's own admittance across its drains, off (shorting switch on) and on
.include $ROOT/circuits/bamco_pa.sp
.include @LOAD@

Vdd vdd 0 {vdd}
Vpa vddpa 0 {vdd}
Vh vddh 0 {vddh}
.param en_level=0
Ven ens 0 {en_level}
Ren ens en 200

Xbias vdd vddh 0 iref_drv iref1 iref2 iref3 iref4 vcas_gate vcas_ref 0 vddh pa_bias
Xdrvload iref_drv iref_drv 0 0 sg13_hv_nmos w=13.4u l=0.45u ng=2 ad=2.55p as=4.56p pd=14.16u ps=28.16u
Rin in_p in_n 80
Xcell in_p in_n g_p g_n gbias out_p out_n en iref1 vcas_gate 0 open_en vdd vddh 0 pa_cell
Xind g_p g_n gbias 0 pa_shunt_inductor
Cstrap_p out_p 0 30f
Cstrap_n out_n 0 30f

* a test current across the drains, beside the cell's own primary and tune cap
Itest out_n out_p dc 0 ac 1
Vmp out_p load_p 0
Vmn out_n load_n 0
Xload load_p load_n vddpa 0 model_off_load
.nodeset v(xbias.ngate)=0.75 v(xbias.pgate)=0.75

.control
set num_threads=1
set appendwrite
ac lin 1 2.2g 2.2g
write @RAW@ v(out_p) v(out_n) i(vmp) i(vmn)
destroy all
alterparam en_level = @VDD@
reset
ac lin 1 2.2g 2.2g
write @RAW@ v(out_p) v(out_n) i(vmp) i(vmn)
.endc
.end
