* BAMCO cascode-gate loop: vcas_ref, its loop gain and start-up, and the bias references
.param supply_ramp=1u

* supplies, ramped from 0 V for the start-up transient
Vdd vdd 0 dc {vdd} pwl(0 0 {supply_ramp} {vdd})
Vh vddh 0 dc {vddh} pwl(0 0 {supply_ramp} {vddh})
Vh_open vddh_open 0 dc {vddh} pwl(0 0 {supply_ramp} {vddh})

Xbias vdd vddh 0 iref_drv iref1 iref2 iref3 iref4 vcas_gate vcas_ref 0 vddh pa_bias

* references into their loads
Vi1 iref1 load1 0
Vi2 iref2 load2 0
Vi3 iref3 load3 0
Vi4 iref4 load4 0
Vid iref_drv load_drv 0
Xdriver load_drv vdd 0 driver_load

* enabled cells
* Drains sit at vdd, as through the primary's centre tap, and gates on gbias, as through the
* interstage coil. Each cell's vddh comes through a source of its own, which then carries just
* its vcas follower's current.
Vh1 vddh vddh1 0
Vh2 vddh vddh2 0
Vh3 vddh vddh3 0
Vh4 vddh vddh4 0
Vdp vdd out1_p 0
Vgm gb1 g1_p dc 0 ac 1
Xcell1 0 0 g1_p gb1 gb1 out1_p vdd vdd load1 vcas_gate 0 open1 vdd vddh1 0 pa_cell
Xcell2 0 0 gb2 gb2 gb2 vdd vdd vdd load2 vcas_gate 0 open2 vdd vddh2 0 pa_cell
Xcell3 0 0 gb3 gb3 gb3 vdd vdd vdd load3 vcas_gate 0 open3 vdd vddh3 0 pa_cell
Xcell4 0 0 gb4 gb4 gb4 vdd vdd vdd load4 vcas_gate 0 open4 vdd vddh4 0 pa_cell

* open loops
* Each amplifier is copied and biased from the closed one, and its loop is opened where it senses.
* A large L holds the DC level there and a large C injects the AC. The vcas copy runs from its own
* vddh source so that the closed loop's supply current stays its own.
Xcascode_open vdd vddh_open 0 xbias.ngate xbias.vpd gate_open sense_open 0 pa_bias_cascode_amp
XMvfp_open vrfd_open 0 vddh_open vddh_open sg13_hv_pmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMvf_open vrfd_open gate_open ref_open 0 sg13_hv_nmos w=80u l=0.45u ng=8 ad=15.2p as=18.2p pd=83.2u ps=103.8u
XRvs_open ref_open 0 0 rppd w=1u l=104u
Lcascode ref_open sense_open 1k
Ccascode sense_open inject_cascode 1
Vinject_cascode inject_cascode 0 dc 0 ac 1

* gate-line load of the open loop
* Four enabled cells with every gate, source and drain at vss but their vcas: the cascodes and
* replicas then show their largest gate capacitance.
Xload1 0 0 0 0 0 0 0 vdd 0 gate_open 0 open_load1 vdd vddh_open 0 pa_cell
Xload2 0 0 0 0 0 0 0 vdd 0 gate_open 0 open_load2 vdd vddh_open 0 pa_cell
Xload3 0 0 0 0 0 0 0 vdd 0 gate_open 0 open_load3 vdd vddh_open 0 pa_cell
Xload4 0 0 0 0 0 0 0 vdd 0 gate_open 0 open_load4 vdd vddh_open 0 pa_cell
* pa_bias's step capacitor, its far plate held by the select's driver
XCstep_open gate_open 0 cap_cmim w=36.5u l=36.5u

* The driver copy's divider loads its diode, so it gets a diode of its own.
XMpd_open vd_open xbias.pgate vdd vdd sg13_hv_pmos w=150u l=1u ng=15 ad=30p as=30p pd=166u ps=166u
XMd_open vd_open vd_open 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
Xdriver_ref_open vdd 0 xbias.pgate vd_open load_open sense_driver top_driver pa_bias_driver_ref
Xdriver_open load_open vdd 0 driver_load
Ldriver top_driver sense_driver 1k
Cdriver sense_driver inject_driver 1
Vinject_driver inject_driver 0 dc 0 ac 1

* driver: bias diode with its bypass, and one side with its rppd feed
.subckt driver_load bias vdd vss
XMb bias bias vss vss sg13_hv_nmos w=13.4u l=0.45u ng=2 ad=2.55p as=4.56p pd=14.16u ps=28.16u
XCb bias vss cap_cmim w=30u l=30u
XM1 drain bias vss vss sg13_hv_nmos w=600u l=0.45u ng=60 ad=114p as=117p pd=622.8u ps=643.4u
XRl vdd drain vss rppd w=10u l=1.27u
.ends driver_load

.nodeset v(xbias.ngate)=0.45 v(xbias.pgate)=0.75 v(xbias.vcn)=0.95

.control
set num_threads=1

* levels, references and their headroom
op
let vcas_ref_v = v(vcas_ref)
let vcas_gate_v = v(vcas_gate)
let vcas_cell_v = v(xcell1.vcas)
let iref1_ua = 1e6 * i(vi1)
let iref2_ua = 1e6 * i(vi2)
let iref3_ua = 1e6 * i(vi3)
let iref4_ua = 1e6 * i(vi4)
let iref_drv_ua = 1e6 * i(vid)
let vds_iref1_v = v(vdd) - v(iref1)
let vds_iref2_v = v(vdd) - v(iref2)
let vds_iref3_v = v(vdd) - v(iref3)
let vds_iref4_v = v(vdd) - v(iref4)
let vds_iref_drv_v = v(vdd) - v(iref_drv)
let vds_iref_min_v = vds_iref_drv_v
foreach name vds_iref1_v vds_iref2_v vds_iref3_v vds_iref4_v
  if $name < vds_iref_min_v
    let vds_iref_min_v = $name
  end
end
let cell_id_ma = 1e3 * i(vdp)
let drv_drop_v = v(vdd) - v(xdriver.drain)
let follower_ua = 1e6 * (i(vh1) + i(vh2) + i(vh3) + i(vh4))
let vddh_bias_ua = -1e6 * i(vh) - follower_ua
let open_offset_mv = 1e3 * (v(ref_open) - v(vcas_ref))
let start_v = v(xbias.start)
let vpd_v = v(xbias.vpd)
echo "vcas_ref_v = $&vcas_ref_v"
echo "vcas_gate_v = $&vcas_gate_v"
echo "vcas_cell_v = $&vcas_cell_v"
echo "iref1_ua = $&iref1_ua"
echo "iref2_ua = $&iref2_ua"
echo "iref3_ua = $&iref3_ua"
echo "iref4_ua = $&iref4_ua"
echo "iref_drv_ua = $&iref_drv_ua"
echo "vds_iref1_v = $&vds_iref1_v"
echo "vds_iref2_v = $&vds_iref2_v"
echo "vds_iref3_v = $&vds_iref3_v"
echo "vds_iref4_v = $&vds_iref4_v"
echo "vds_iref_drv_v = $&vds_iref_drv_v"
echo "vds_iref_min_v = $&vds_iref_min_v"
echo "cell_id_ma = $&cell_id_ma"
echo "drv_drop_v = $&drv_drop_v"
echo "follower_ua = $&follower_ua"
echo "vddh_bias_ua = $&vddh_bias_ua"
echo "open_offset_mv = $&open_offset_mv"
echo "start_v = $&start_v"
echo "vpd_v = $&vpd_v"
let vcas_op = v(vcas_ref)
set vcas_op = "$&vcas_op"

* loop gains, and the gm of one cell side at 1 MHz
ac dec 20 1k 10g
let loop_cascode = -v(ref_open) / v(sense_open)
let loop_driver = -v(top_driver) / v(sense_driver)
let magnitude_cascode = abs(loop_cascode)
let magnitude_driver = abs(loop_driver)
let phase_cascode = 180 / pi * cph(loop_cascode)
let phase_driver = 180 / pi * cph(loop_driver)
meas ac unity_hz when magnitude_cascode=1 fall=1
meas ac phase_at_unity find phase_cascode at=unity_hz
meas ac low_gain find magnitude_cascode at=1k
meas ac drv_unity_hz when magnitude_driver=1 fall=1
meas ac drv_phase_at_unity find phase_driver at=drv_unity_hz
let gm = abs(i(vdp))
meas ac gm_s find gm at=1meg
let phase_margin_deg = 180 + phase_at_unity
let unity_mhz = unity_hz / 1e6
let loop_gain_db = 20 * log10(low_gain)
let drv_phase_margin_deg = 180 + drv_phase_at_unity
let drv_unity_mhz = drv_unity_hz / 1e6
let cell_gm_ms = 1e3 * gm_s
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_mhz = $&unity_mhz"
echo "loop_gain_db = $&loop_gain_db"
echo "drv_phase_margin_deg = $&drv_phase_margin_deg"
echo "drv_unity_mhz = $&drv_unity_mhz"
echo "cell_gm_ms = $&cell_gm_ms"

* start-up from the supply ramp
* settle_ns counts from the end of the ramp to the last sample outside 2% of the operating point.
tran 2n 4u 0 5n
let last = length(time) - 1
let supply = v(vdd)
let ramp_index = 0
while ramp_index < last
  if supply[ramp_index] >= 0.999999 * supply[last]
    break
  end
  let ramp_index = ramp_index + 1
end
let vcas_end_v = v(vcas_ref)[last]
let error = abs(v(vcas_ref) - $vcas_op)
let band = 0.02 * $vcas_op
let index = last
while index > 0
  if error[index] > band
    break
  end
  let index = index - 1
end
let settle_ns = 1e9 * (time[index] - time[ramp_index])
if settle_ns < 0
  let settle_ns = 0
end
echo "vcas_end_v = $&vcas_end_v"
echo "settle_ns = $&settle_ns"
.endc
.end
