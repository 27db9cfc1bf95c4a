* pa_cell: pseudodifferential cascode unit cell with shorting switch, gated bias and enable sequencer
.subckt pa_cell inp inn gp gn gbias outp outn en iref vcas_gate drop open vdd vddh vss

* input coupling, 3.8 pF: large against the gate, so the interstage coil tunes gates and drains as one node
XCinp inp gp cap_cmim w=50u l=50u
XCinn inn gn cap_cmim w=50u l=50u

* gate bias to the inductor's centre tap, 500 ohm damps the common-mode resonance of the feed
XRg vb gbias vss rppd w=1u l=1.6u

* common-source pair, 2.5 times the first cut's width at 3.2 mA: gm/ID near 17 (sg13_lv_nmos L=0.13 table)
XM1p midp gp vss vss sg13_lv_nmos w=800u l=0.13u ng=80 ad=152p as=155p pd=830.4u ps=851u
XM1n midn gn vss vss sg13_lv_nmos w=800u l=0.13u ng=80 ad=152p as=155p pd=830.4u ps=851u

* cascode pair, first-cut width: a wider one loads the mid node and costs gain
XM2p outp vcgp midp vss sg13_hv_nmos w=1280u l=0.45u ng=128 ad=243.2p as=246.2p pd=1330.4u ps=1350.8u
XM2n outn vcgn midn vss sg13_hv_nmos w=1280u l=0.45u ng=128 ad=243.2p as=246.2p pd=1330.4u ps=1350.8u
* 12.5 ohm from vcas to each half's cascode gates, which damps the drains
* The drawn fingers have almost no gate resistance of their own. Without these, a lone cell far past
* its P1dB swung its open switch to 3.9 V, and four cells ran 0.7 dB more output at 2.2 GHz than at
* the band edges at ff_cold. 33 ohm took 2.5 GHz out of saturation at ss_hot.
XRcgp vcgp vcas vss rppd w=16u l=0.5u
XRcgn vcgn vcas vss rppd w=16u l=0.5u

* stack replica, kept on in an idle cell
* XMr1 is 1/16 of one side and alone sets vb. XMr2 sits in triode with its gate on the vcas
* followers' gate line. With XMr2 gated by vcas, an enable had to charge both 3.8 pF coupling
* caps from 0 V with the 134 uA reference of ss_cold, and state 2 came up 30 ns late there. An idle
* cell draws no current through its stack, because its cascode gate is at 0 V.
XMr2 iref vcas_gate vb vss sg13_hv_nmos w=320u l=0.45u ng=32 ad=60.8p as=63.8p pd=332.2u ps=352.8u
XMr1 vb vb vss vss sg13_lv_nmos w=50u l=0.13u ng=5 ad=9.5p as=12.5p pd=53.8u ps=74.4u
XCb vb vss cap_cmim w=26u l=26u

* shorting switch, sized for 10 ohm at ss with vddh = vdd + 1.45 V
XMsw outp swg outn vss sg13_hv_nmos w=800u l=0.45u ng=80 ad=152p as=155p pd=830.4u ps=851u
* Series feed, 1 kohm against 1.6 pF of gate: the drains' common-mode charge stays on swg
* instead of lifting the driver above vddh.
XRsw swd swg vss rppd w=1u l=3.4u
* switch-gate sense
* XMse conducts once swg is a threshold over vdd, against the sink, so open stays high until the
* switch gate is nearly up. pa_select and the enable NOR both read it. The sink is on only while
* the switch is told to open: a standing sink drew its current through XRsw and lifted the off
* switch's resistance from 9.2 to 10.7 ohm at ss_hot.
XMse cs vdd swg vddh sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* cascode on the sink: swg overshoots to 3.6 V at ff_cold as the switch opens, and cs follows it
XMsc cs vdd csk vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMsk csk go vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMon open cs vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMop open cs vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* enable buffer
XMi1n enb en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMi1p enb en vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMi2n ena enb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMi2p ena enb vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* vcas ready sense
* XMrs is one finger of the follower beside it, on the same gate line and source. While vcas is
* still charging it sinks more than XRrs can feed from vfd, rdy stays near vcas and XMq holds rq
* high. Once the follower's current falls to about three times its standing 0.2 mA, rdy rises to
* vfd, XMq turns off and ena's sink pulls rq down. The sense follows the follower's own devices
* and current over the corners, and it draws nothing while the cell is off.
XMrs rdy vcas_gate vcas vss sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XRrs vfd rdy vss rppd w=0.5u l=52u
XMq rqh rdy vddh vddh sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* cascodes on both sides: rq swings from vss to vddh, and XMq alone took 3.28 V at ff_cold.
* XMqp's gate is on vss because with it on vdd the sink won against the pair as the cell woke up.
XMqp rq vss rqh vddh sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMqc rq vdd rqk vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMqk rqk ena vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrn ready rq vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMrp ready rq vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* enable delayed on its falling edge
* On a step down the switch must stay open until the other cells' vcas has come down to the low
* level, about 5 ns at ff_cold. enx rises through XRend into XCend and falls at once, so the switch
* closes 7.9 ns after the enable's fall at ff_cold and 15.8 ns at ss_hot (states bench). The RC is
* kept off the latch's own nodes because the opening edge must not wait for it.
XMe1n enx ena vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMe1p enxp ena vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRend enxp enx vss rhigh w=0.5u l=4u
XCend enx vss cap_cmim w=12u l=12u
XMe2n end enx vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMe2p end enx vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* go = end and (ready or go), a latch that only the falling enable clears
* The joining cell's own open raises the level by 0.2 V, which takes every on cell's vcas out of
* the sense window for a few nanoseconds; without the latch the switches would close again.
XMg1n short end g1 vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMg2n g1 ready vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMg3n g1 go vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMg1p short end vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMg2p g2 ready vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMg3p short go g2 vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMs1n go short vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMs1p go short vdd vdd sg13_hv_pmos w=16u l=0.45u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* idle = nor(ena, go, open)
* The bias leaves on the last edge down and never before the cell's own switch gate is sensed high.
XMo1n idle ena vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMo2n idle go vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMo3n idle open vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMo1p nor1 ena vdd vdd sg13_hv_pmos w=16u l=0.45u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMo2p nor2 go nor1 vdd sg13_hv_pmos w=16u l=0.45u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMo3p idle open nor2 vdd sg13_hv_pmos w=16u l=0.45u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMb1n active idle vss vss sg13_hv_nmos w=16u l=0.45u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMb1p active idle vdd vdd sg13_hv_pmos w=32u l=0.45u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u

* level shifter of short to vddh, pull-downs four times the cross-coupled loads
XMl1n lsa short vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMl2n lsb go vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMl1p lsa lsb vddh vddh sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMl2p lsb lsa vddh vddh sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* lsb falls first as the switch opens, so the driver is taken from it through XMx1
XMx1n swx lsb vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMx1p swx lsb vddh vddh sg13_hv_pmos w=24u l=0.45u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
* 40 fF on lsa, which has no other gate load, as lsb had before (kicked 0.4 V below vss unloaded)
XClsa lsa vss cap_cmim w=5.2u l=5.2u

* switch-gate driver on vddh
XMgn swd swx vss vss sg13_hv_nmos w=40u l=0.45u ng=8 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMgp swd swx vddh vddh sg13_hv_pmos w=60u l=0.45u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u

* level shifter of idle to vddh, for the vcas buffer's supply switch
* hib carries XCcomp and the 80 um supply switch, so the pull-downs are wide (with 4 um, vcas took
* 20 ns to come within 50 mV at ss_hot). With 1 um loads the bias left 25 ns after the switch had
* closed at ss_hot, and the other cells' output still moved with it at the end of a 30 ns dwell.
XMh1n hia idle vss vss sg13_hv_nmos w=32u l=0.45u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XMh2n hib active vss vss sg13_hv_nmos w=32u l=0.45u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XMh1p hia hib vddh vddh sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMh2p hib hia vddh vddh sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 40 fF on each side: the falling idle kicked the unloaded hia to -0.41 V through XMh1n,
* 3.56 V across XMh1p at ff_cold
XChia hia vss cap_cmim w=5.2u l=5.2u
XChib hib vss cap_cmim w=12u l=12u

* vcas buffer: a source follower on vddh, matched to the replica follower that closes the
* vcas_ref loop in pa_bias (same finger, same current density, same supply switch)
* It is wide for its 0.2 mA so that its Vgs stays near 1.0 V at ss_hot. At 40 um it needed
* 1.165 V, and vcas could not reach 1.70 V below a vddh of 2.85 V.
XMfp vfd hib vddh vddh sg13_hv_pmos w=80u l=0.45u ng=8 ad=15.2p as=18.2p pd=83.2u ps=103.8u
* Local bypass of the shared gate line, with a cap to hib that cancels the follower's gate charge.
* Without it each follower that switched on kicked the line, and every cell's vcas, up by 0.1 V
* until the loop pulled it back. At 20 um square XCcomp over-cancelled and each enable kicked the
* line 20 mV down.
XCgl vcas_gate vss cap_cmim w=57.7u l=57.7u
XCcomp vcas_gate hib cap_cmim w=16.5u l=16.5u
XMf vfd vcas_gate vcas vss sg13_hv_nmos w=320u l=0.45u ng=32 ad=60.8p as=63.8p pd=332.2u ps=352.8u
* 7.5 kohm standing sink, 0.2 mA at 1.5 V
XRfs vcas vss vss rppd w=1u l=26u
* pull-down when idle, and the bypass that holds vcas against the drains' 2f0 common mode
XMpd vcas idle vss vss sg13_hv_nmos w=40u l=0.45u ng=8 ad=7.6p as=10.6p pd=41.52u ps=62.12u
* pull-down for a step to the low level, driven by pa_select's pulse
* The follower only pulls up, and its own sink would take 8 ns for the 0.2 V step.
XMdn vcas drop vss vss sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XCcas vcas vss cap_cmim w=73u l=73u
.ends pa_cell
