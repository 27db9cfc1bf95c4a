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
XM2p outp vcas midp vss sg13_hv_nmos w=1280u l=0.45u ng=128 ad=243.2p as=246.2p pd=1330.4u ps=1350.8u
XM2n outn vcas midn vss sg13_hv_nmos w=1280u l=0.45u ng=128 ad=243.2p as=246.2p pd=1330.4u ps=1350.8u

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
XMsc cs vdd csk vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsk csk shortb vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMon open cs vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMop open cs vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* enable buffer
XMi1n enb en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMi1p enb en vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMi2n ena enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMi2p ena enb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* sequencing delay, about 15 ns on both edges at tt and 24 ns at ss_cold with the drawn cell's
* wiring; vb stays up in an idle cell, so only vcas has to settle before the switch opens
XRd ena dly vss rhigh w=0.5u l=7u
XCd dly vss cap_cmim w=18u l=18u
XMi3n dlyb dly vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMi3p dlyb dly vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMi4n end dlyb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMi4p end dlyb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* idle = nor(ena, end, open)
* The bias leaves on the last edge down and never before the cell's own switch gate is sensed high,
* whatever the delays do over the corners.
XMo1n idle ena vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMo2n idle end vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMo3n idle open vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMo1p nor1 ena vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMo2p nor2 end nor1 vdd sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMo3p idle open nor2 vdd sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMb1n active idle vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMb1p active idle vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* short = nand(ena, end): the switch opens on the last edge up and closes on the first edge down
* Weak pull-ups and XCshort delay the closing edge by about 4 ns at tt. On a step down pa_select
* lowers the other cells' vcas first, and the switch waits for that while the cell still drives its
* primary. The opening edge goes through the nMOS and keeps its speed.
XMa1p short ena vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMa2p short end vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMa1n short ena nand1 vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMa2n nand1 end vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCshort short vss cap_cmim w=8u l=8u
XMs1n shortb short vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMs1p shortb short vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* level shifter of short to vddh, pull-downs four times the cross-coupled loads
XMl1n lsa short vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl2n lsb shortb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl1p lsa lsb vddh vddh sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMl2p lsb lsa vddh vddh sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* lsb carries no gate load, so the falling shortb kicked it 0.4 V below vss through XMl2n.
* 40 fF holds it, like the buffer gates on lsa.
XClsb lsb vss cap_cmim w=5.2u l=5.2u

* switch-gate driver on vddh
XMgn swd lsa vss vss sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XMgp swd lsa vddh vddh sg13_hv_pmos w=60u l=0.45u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u

* level shifter of idle to vddh, for the vcas buffer's supply switch
* The pull-downs are three times those of the switch-gate shifter because hib also carries XCcomp
* and the 40 um supply switch. With 4 um, vcas took 20 ns to come within 50 mV at ss_hot.
XMh1n hia idle vss vss sg13_hv_nmos w=12u l=0.45u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMh2n hib active vss vss sg13_hv_nmos w=12u l=0.45u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMh1p hia hib vddh vddh sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMh2p hib hia vddh vddh sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 40 fF on each side: the falling idle kicked the unloaded hia to -0.41 V through XMh1n,
* 3.56 V across XMh1p at ff_cold
XChia hia vss cap_cmim w=5.2u l=5.2u
XChib hib vss cap_cmim w=12u l=12u

* vcas buffer: a source follower on vddh, matched to the replica follower that closes the
* vcas_ref loop in pa_bias (same finger, same current density, same supply switch)
* It is wide for its 0.2 mA so that its Vgs stays near 1.0 V at ss_hot. At 40 um it needed
* 1.165 V, and vcas could not reach 1.70 V below a vddh of 2.85 V.
XMfp vfd hib vddh vddh sg13_hv_pmos w=40u l=0.45u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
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
XMpd vcas idle vss vss sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* pull-down for a step to the low level, driven by pa_select's pulse
* The follower only pulls up, and its own sink would take 8 ns for the 0.2 V step.
XMdn vcas drop vss vss sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XCcas vcas vss cap_cmim w=73u l=73u
.ends pa_cell
