* BAMCO testbench fixture: supplies, 100 ohm differential source, 50 ohm load
.include $ROOT/circuits/bamco_pa.sp
.param amp=0 fin=2.2g supply_start=1 supply_ramp=100n vddh_hold=0

* supplies start at supply_start times their value and ramp up over supply_ramp, vddh after vddh_hold
Vdd vdd 0 dc {vdd} pwl(0 {vdd * supply_start} {supply_ramp} {vdd})
Vpa vddpa 0 dc {vdd} pwl(0 {vdd * supply_start} {supply_ramp} {vdd})
Vh vddh 0 dc {vddh} pwl(0 {vddh * supply_start} {supply_ramp} {vddh}) td={vddh_hold}

Vsp src_p 0 dc 0 ac 0.5 sin(0 {amp/2} {fin})
Vsn src_n 0 dc 0 ac 0.5 180 sin(0 {-amp/2} {fin})
Rsp src_p rf_inp 50
Rsn src_n rf_inn 50
Rload rf_out load_src 50
Vload load_src 0 dc 0 ac 0

Xdut rf_inp rf_inn rf_out en1 en2 en3 en4 vdd vddpa vddh 0 bamco_pa

* The bias references have a second state near zero current. The operating point starts from the
* wanted one, and benches/startup.sp shows that a supply ramp reaches it too.
.nodeset v(xdut.xbias.ngate)=0.75 v(xdut.xbias.pgate)=0.75 v(xdut.xbias.xcap.qgate)=0.6 v(xdut.xbias.xcap.pcap)=0.75

.include $ROOT/benches/probes.inc
.save v(src_p) v(src_n) v(rf_inp) v(rf_inn) v(rf_out) v(vddpa) i(vpa) v(vdd) i(vdd) v(vddh) i(vh)
