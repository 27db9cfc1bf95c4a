* pa_cell: pseudodifferential cascode unit cell with shorting switch, gated bias and enable sequencer
.subckt pa_cell inp inn outp outn en iref vdd vddh vss

* input coupling, 2 pF per side against about 0.5 pF of gate
XCinp inp gp cap_cmim w=36.5u l=36.5u
XCinn inn gn cap_cmim w=36.5u l=36.5u

* gate feeds, 1.5 kohm keeps the RF loss small and the feed time constant near 4 ns
XRfp vb gp vss rppd w=1u l=5.5u
XRfn vb gn vss rppd w=1u l=5.5u

* common-source pair, gm/ID 12 at 3.3 mA gives 40 mS per side (sg13_lv_nmos L=0.13 table)
XM1p midp gp vss vss sg13_lv_nmos w=320u l=0.13u ng=32 ad=60.8p as=63.8p pd=332.2u ps=352.8u
XM1n midn gn vss vss sg13_lv_nmos w=320u l=0.13u ng=32 ad=60.8p as=63.8p pd=332.2u ps=352.8u

* cascode pair, 1.2 mm keeps the triode drop near 0.35 V at the 40 mA peak
XM2p outp vcas midp vss sg13_hv_nmos w=1200u l=0.45u ng=120 ad=228p as=231p pd=1246u ps=1266u
XM2n outn vcas midn vss sg13_hv_nmos w=1200u l=0.45u ng=120 ad=228p as=231p pd=1246u ps=1266u

* gated stack replica, 1/16 of one side, off when vcas is low
* XMr2 is wide so that its triode drop stays small at ss_cold, where vcas - vb is near the hv threshold.
XMr2 iref vcas vb vss sg13_hv_nmos w=200u l=0.45u ng=20 ad=38p as=41p pd=207.6u ps=228.2u
XMr1 vb vb vss vss sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XCb vb vss cap_cmim w=26u l=26u

* shorting switch, sized for 10 ohm at ss with vddh = vdd + 1.45 V
XMsw outp swg outn vss sg13_hv_nmos w=800u l=0.45u ng=80 ad=152p as=155p pd=830.4u ps=851u

* enable buffer
XMi1n enb en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMi1p enb en vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMi2n ena enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMi2p ena enb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* sequencing delay, about 12 ns on both edges (three gate-feed time constants)
XRd ena dly vss rhigh w=0.5u l=16u
XCd dly vss cap_cmim w=14u l=14u
XMi3n dlyb dly vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMi3p dlyb dly vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMi4n end dlyb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMi4p end dlyb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* idle = nor(ena, end): bias comes up on the first edge and leaves on the last
XMo1n idle ena vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMo2n idle end vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMo1p nor1 ena vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMo2p idle end nor1 vdd sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* cascode-gate driver chain and its bypass
* 8 pF keeps vcas within about 50 mV while the drains' common mode swings at 2f0 in the low states.
* The 120 um pull-up charges it in about 10 ns at ss_cold, where sg13_hv_pmos is weakest.
XMb1n active idle vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMb1p active idle vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMb2n idlebuf active vss vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMb2p idlebuf active vdd vdd sg13_hv_pmos w=24u l=0.45u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
XMcn vcas idlebuf vss vss sg13_hv_nmos w=40u l=0.45u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMcp vcas idlebuf vdd vdd sg13_hv_pmos w=120u l=0.45u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u
XCcas vcas vss cap_cmim w=73u l=73u

* short = nand(ena, end): the switch opens on the last edge up and closes on the first edge down
XMa1p short ena vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMa2p short end vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMa1n short ena nand1 vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMa2n nand1 end vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMs1n shortb short vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMs1p shortb short vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* level shifter to vddh, pull-downs four times the cross-coupled loads
XMl1n lsa short vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl2n lsb shortb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl1p lsa lsb vddh vddh sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMl2p lsb lsa vddh vddh sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* lsb carries no gate load, so the falling shortb kicked it 0.4 V below vss through XMl2n.
* 40 fF holds it, like the buffer gates on lsa.
XClsb lsb vss cap_cmim w=5.2u l=5.2u

* switch-gate driver on vddh
* Sized to hold swg against the drains' common-mode swing that the 1.6 pF switch gate picks up.
XMgn swg lsa vss vss sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XMgp swg lsa vddh vddh sg13_hv_pmos w=60u l=0.45u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
* 1 pF to each rail takes the common-mode charge that the drains push through the switch gate.
XCswl swg vss cap_cmim w=25.8u l=25.8u
XCswh swg vddh cap_cmim w=25.8u l=25.8u
.ends pa_cell
