* pa_select: cascode-gate level of the state, decoded from the enables and the sensed switches
.subckt pa_select en1 en2 en3 en4 open1 open2 open3 open4 high_n high_p drop vdd vddh vss

* on = enable and switch sensed open
* On a step up the level rises only once the joining switch has opened, and on a step down it falls
* with the leaving enable, before that switch can close.
Xon1 en1 open1 off1 vdd vss pa_select_nand2
Xon2 en2 open2 off2 vdd vss pa_select_nand2
Xon3 en3 open3 off3 vdd vss pa_select_nand2
Xon4 en4 open4 off4 vdd vss pa_select_nand2

* high with three or four on: not((off1 + off2 + off3 off4)(off3 + off4 + off1 off2))
XMn1 high off1 n1 vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMn2 high off2 n1 vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMn3 high off3 n3 vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMn4 n3 off4 n1 vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMn5 n1 off3 vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMn6 n1 off4 vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMn7 n1 off1 n7 vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMn8 n7 off2 vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMp1 p1 off1 vdd vdd sg13_hv_pmos w=20u l=0.45u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XMp2 p2 off2 p1 vdd sg13_hv_pmos w=20u l=0.45u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XMp3 high off3 p2 vdd sg13_hv_pmos w=20u l=0.45u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XMp4 high off4 p2 vdd sg13_hv_pmos w=20u l=0.45u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XMp5 p5 off3 vdd vdd sg13_hv_pmos w=20u l=0.45u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XMp6 p6 off4 p5 vdd sg13_hv_pmos w=20u l=0.45u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XMp7 high off1 p6 vdd sg13_hv_pmos w=20u l=0.45u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XMp8 high off2 p6 vdd sg13_hv_pmos w=20u l=0.45u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u

* level shift to vddh
Xhb high highb vdd vss pa_select_inv
XMl1n lsa high vss vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMl2n lsb highb vss vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMl1p lsa lsb vddh vddh sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMl2p lsb lsa vddh vddh sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 40 fF on lsa, which has no other load: the unloaded node was kicked beyond the rails (3.35 V
* across XMl1p)
XClsa lsa vss cap_cmim w=5.2u l=5.2u
* The outputs come from lsb, which falls first on a step down. It drives only a small inverter,
* so XMl2p lifts it within a nanosecond on a step up as well.
XMs1n lsx lsb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMs1p lsx lsb vddh vddh sg13_hv_pmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMs2n lsy lsx vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMs2p lsy lsx vddh vddh sg13_hv_pmos w=12u l=0.45u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
* high_p drives pa_bias's 2.4 pF step capacitor
XMb1n high_n lsy vss vss sg13_hv_nmos w=12u l=0.45u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMb1p high_n lsy vddh vddh sg13_hv_pmos w=24u l=0.45u ng=4 ad=4.56p as=6.06p pd=26.28u ps=36.88u
XMb2n high_p high_n vss vss sg13_hv_nmos w=40u l=0.45u ng=8 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMb2p high_p high_n vddh vddh sg13_hv_pmos w=80u l=0.45u ng=16 ad=15.2p as=18.2p pd=83.2u ps=103.8u

* drop pulse, high_n differentiated
* On a step down it turns on each cell's vcas sink for about 1 ns, because the followers only pull
* up. A clamp holds the negative edge of a step up near -0.6 V.
XCdrop high_n drop cap_cmim w=26u l=26u
XRdrop drop vss vss rppd w=1u l=5.1u
XMclamp vss vss drop vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends pa_select


.subckt pa_select_inv a y vdd vss
XMn y a vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMp y a vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends pa_select_inv

.subckt pa_select_nand2 a b y vdd vss
XMna y a n1 vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMnb n1 b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMpa y a vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMpb y b vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
.ends pa_select_nand2

