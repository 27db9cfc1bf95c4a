* pa_bias: constant-gm reference, V/R driver current and the cascode-gate level on vddh
.subckt pa_bias vdd vddh vss iref_drv iref1 iref2 iref3 iref4 vcas_gate vcas_ref high_n high_p

* constant-gm core, 40 uA a branch
* sg13_lv at 4 uA/um and L = 0.13 um, the type and density of the cells' replica diode, so that
* the cells' gm follows 1/R.
XMn1 ngate ngate vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMn2 nd2 ngate degen vss sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XRs degen vss vss rppd w=2u l=12u

* The diode stacked on XMn1 biases XMc2, which holds the drain of XMn2 at that of XMn1. The short
* devices are sensitive to Vds, so their drains are kept equal.
XMc1 vcn vcn ngate vss sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMc2 pgate vcn nd2 vss sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* PMOS mirror, 0.27 uA/um for a small Vdsat at the outputs
XMp1 pgate pgate vdd vdd sg13_hv_pmos w=150u l=1u ng=15 ad=30p as=30p pd=166u ps=166u
XMp2 vcn pgate vdd vdd sg13_hv_pmos w=150u l=1u ng=15 ad=30p as=30p pd=166u ps=166u

* cell outputs, 5:1 for 200 uA each
XMo1 iref1 pgate vdd vdd sg13_hv_pmos w=750u l=1u ng=75 ad=144p as=144p pd=788.8u ps=788.8u
XMo2 iref2 pgate vdd vdd sg13_hv_pmos w=750u l=1u ng=75 ad=144p as=144p pd=788.8u ps=788.8u
XMo3 iref3 pgate vdd vdd sg13_hv_pmos w=750u l=1u ng=75 ad=144p as=144p pd=788.8u ps=788.8u
XMo4 iref4 pgate vdd vdd sg13_hv_pmos w=750u l=1u ng=75 ad=144p as=144p pd=788.8u ps=788.8u

* class-AB cap: each output gives up five times the core's excess over the cap reference
Xcap vdd vss pgate excess ncap pa_bias_cap
XMe1 iref1 excess vss vss sg13_hv_nmos w=80u l=1u ng=8 ad=15.2p as=18.2p pd=83.2u ps=103.8u
XMe2 iref2 excess vss vss sg13_hv_nmos w=80u l=1u ng=8 ad=15.2p as=18.2p pd=83.2u ps=103.8u
XMe3 iref3 excess vss vss sg13_hv_nmos w=80u l=1u ng=8 ad=15.2p as=18.2p pd=83.2u ps=103.8u
XMe4 iref4 excess vss vss sg13_hv_nmos w=80u l=1u ng=8 ad=15.2p as=18.2p pd=83.2u ps=103.8u

* low-level boost, about 20% more reference while high_p is low
* At the low cascode-gate level each cell's midpoint sits 0.16 V lower, and the short common source,
* whose current follows its Vds, loses 15 to 19% over the corners. The boost has a mirror of its
* own, because branches switched on pgate kicked the core and moved vpd, and with it the level,
* by 18 mV. It copies the capped current, so states 1 and 2 keep the cap too.
XMbn pboost ncap vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMbp pboost pboost vdd vdd sg13_hv_pmos w=150u l=1u ng=15 ad=30p as=30p pd=166u ps=166u
XMx1 bst1 pboost vdd vdd sg13_hv_pmos w=120u l=1u ng=12 ad=24p as=24p pd=132.8u ps=132.8u
XMx2 bst2 pboost vdd vdd sg13_hv_pmos w=120u l=1u ng=12 ad=24p as=24p pd=132.8u ps=132.8u
XMx3 bst3 pboost vdd vdd sg13_hv_pmos w=120u l=1u ng=12 ad=24p as=24p pd=132.8u ps=132.8u
XMx4 bst4 pboost vdd vdd sg13_hv_pmos w=120u l=1u ng=12 ad=24p as=24p pd=132.8u ps=132.8u
XMw1 iref1 high_p bst1 vdd sg13_hv_pmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMw2 iref2 high_p bst2 vdd sg13_hv_pmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMw3 iref3 high_p bst3 vdd sg13_hv_pmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMw4 iref4 high_p bst4 vdd sg13_hv_pmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* start-up
* We sense a copy of the core current against a 0.3 uA pull-up rather than a gate voltage. With
* an inverter on vcn the core sat at a fraction of its current for 2 us after the ramp at ss_cold.
XMs4 sense ngate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs5 start vdd sense vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs3 start vss vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs1 pgate start vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* process indicator
* One sg13_hv diode at 8 uA/um. Lower densities follow temperature more than process, and higher
* ones follow the core current, which rises 37% at ff_hot.
XMpd vd pgate vdd vdd sg13_hv_pmos w=150u l=1u ng=15 ad=30p as=30p pd=166u ps=166u
XMd vd vd vss vss sg13_hv_nmos w=5u l=0.45u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* process indicator for the cascode gate: a second diode over a short piece of the core's resistor
* XRp once carried 2.5 times the core's PTAT drop for the level's temperature slope. The offset
* reference in pa_bias_cascode_amp now gives that slope, and XRp trims what is left.
XMpp vpd pgate vdd vdd sg13_hv_pmos w=150u l=1u ng=15 ad=30p as=30p pd=166u ps=166u
XMdp vpd vpd vptat vss sg13_hv_nmos w=5u l=0.45u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XRp vptat vss vss rppd w=2u l=4.5u

* driver reference
Xdriver vdd vss pgate vd iref_drv drv_sense drv_sense pa_bias_driver_ref

* cascode-gate level
* The loop's target falls by vddh / 10 while high_n is at vddh (states 0 to 2). The loop takes
* about 100 ns, so the gate line itself is stepped by the opposite edge through XCstep, which
* against the line's 34 pF (four cells' bypass and followers, the replicas) gives vddh / 10 too.
Xcascode vdd vddh vss ngate vpd vcas_gate vcas_ref high_n pa_bias_cascode_amp
XCstep vcas_gate high_p cap_cmim w=48.5u l=48.5u

* replica follower, a quarter of a cell's at a quarter of its current
XMvfp vrfd vss vddh vddh sg13_hv_pmos w=20u l=0.45u ng=2 ad=3.8p as=6.8p pd=21.36u ps=41.36u
XMvf vrfd vcas_gate vcas_ref vss sg13_hv_nmos w=80u l=0.45u ng=8 ad=15.2p as=18.2p pd=83.2u ps=103.8u
XRvs vcas_ref vss vss rppd w=1u l=104u
.ends pa_bias


* pa_bias_cap: cap on the cells' references, from a reference made of MOS devices alone
* The constant-gm core raises the cells' current as mobility falls and as rppd goes low, up to 1.5
* times tt at the hot corners, where the cells then idle in class A. The cap reference holds
* within 2% over process, supply and the resistor corner at 105 C, and falls with temperature,
* so it is set to bite there and stays clear of the core at 27 C and below.
.subckt pa_bias_cap vdd vss pgate excess ncap

* specific-current reference, 5.2 uA at 105 C
* The sg13_hv pair runs in weak inversion and puts Ut ln 8 across the triode sg13_lv device XMt,
* whose gate sits on the strongly inverted diode XMq, so the current scales with the sg13_lv
* specific current and no resistor enters. An sg13_lv pair had too little Vds at ff_hot to stay
* saturated, which spread the current 28% between ss and ff.
XMw1 wgate wgate vss vss sg13_hv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMw2 pcap wgate ws vss sg13_hv_nmos w=320u l=2u ng=32 ad=60.8p as=63.8p pd=332.2u ps=352.8u
XMt ws qgate vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMq qgate qgate vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp1 wgate pcap vdd vdd sg13_hv_pmos w=80u l=2u ng=8 ad=15.2p as=18.2p pd=83.2u ps=103.8u
XMp2 pcap pcap vdd vdd sg13_hv_pmos w=80u l=2u ng=8 ad=15.2p as=18.2p pd=83.2u ps=103.8u
XMp3 qgate pcap vdd vdd sg13_hv_pmos w=80u l=2u ng=8 ad=15.2p as=18.2p pd=83.2u ps=103.8u

* start-up, an eighth of the current against a 0.3 uA pull-up, as in the core
* A full copy let go at a fraction of the final current, and the reference then crept up for 2 us
* at ss_cold.
XMs2 sense qgate vss vss sg13_lv_nmos w=0.5u l=16u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* sg13_hv cascode, as in the core: until the reference runs, start sits at vdd, and without it the
* sg13_lv sense device held 1.64 V while vddh arrived late
XMs4 start vdd sense vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs3 start vss vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs1 pcap start vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* the core's current against the cap, at a fifth of a cell's reference
* The cap sink takes 5.8 times the reference, 30 uA at 105 C, which leaves each cell 170 to 176 uA
* of reference there. What the core gives beyond it flows into the diode XMx, whose gate is excess.
XMa excess pgate vdd vdd sg13_hv_pmos w=150u l=1u ng=15 ad=30p as=30p pd=166u ps=166u
XMk excess qgate vss vss sg13_lv_nmos w=5.8u l=4u ng=1 ad=1.97p as=1.97p pd=12.28u ps=12.28u
XMx excess excess vss vss sg13_hv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=17.52u ps=33.04u

* the capped current for the boost, as a diode like the core's XMn1
XMb ncap pgate vdd vdd sg13_hv_pmos w=150u l=1u ng=15 ad=30p as=30p pd=166u ps=166u
XMy ncap excess vss vss sg13_hv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=17.52u ps=33.04u
XMd ncap ncap vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
.ends pa_bias_cap


* pa_bias_driver_ref: driver current, V/R with R built from the driver's feed resistor
.subckt pa_bias_driver_ref vdd vss pgate vd out sense top

* V = 0.15 V, half from vdd and half from the diode
* A share of vdd alone would carry the supply's 7% into the driver's drop. The diode runs the
* other way with process, and the mix holds the drop within about 6% of tt.
XRa vdd tap vss rhigh w=1u l=321u
XRb vd tap vss rhigh w=1u l=179u
XRc tap vss vss rhigh w=1u l=18.4u

* OTA, PMOS input for inputs near 0.15 V
XMt tail pgate vdd vdd sg13_hv_pmos w=30u l=1u ng=3 ad=7.2p as=7.2p pd=41.44u ps=41.44u
XMa oa tap tail vdd sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMb ob sense tail vdd sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMla oa oa vss vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMlb ob oa vss vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XCc ob vss cap_cmim w=20u l=20u

* pass device and reference resistor, 180 uA mirrored 1:2
* R is 21 units of the feed resistor in series (840 ohm). One long rppd of the same width drifts
* 4% against the feed over the corners, because the heads take a larger share of the short one.
XMn pdiode ob top vss sg13_lv_nmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
Xr1 top r7 vss pa_bias_unit7
Xr2 r7 r14 vss pa_bias_unit7
Xr3 r14 vss vss pa_bias_unit7
XMpd pdiode pdiode vdd vdd sg13_hv_pmos w=90u l=0.5u ng=9 ad=18.6p as=18.6p pd=103.7u ps=103.7u
XMpo out pdiode vdd vdd sg13_hv_pmos w=180u l=0.5u ng=18 ad=34.2p as=37.2p pd=186.8u ps=207.4u
.ends pa_bias_driver_ref


* pa_bias_unit7: seven units of the driver's feed resistor in series
.subckt pa_bias_unit7 a b vss
XR1 a n1 vss rppd w=10u l=1.27u
XR2 n1 n2 vss rppd w=10u l=1.27u
XR3 n2 n3 vss rppd w=10u l=1.27u
XR4 n3 n4 vss rppd w=10u l=1.27u
XR5 n4 n5 vss rppd w=10u l=1.27u
XR6 n5 n6 vss rppd w=10u l=1.27u
XR7 n6 b vss rppd w=10u l=1.27u
.ends pa_bias_unit7


* pa_bias_cascode_amp: OTA on vddh that drives the followers' gate line from the sensed level
.subckt pa_bias_cascode_amp vdd vddh vss ngate vd gate sense step

* feedback divider
* The loop sets sense = 2.50 vd - 0.455 vx with step at 0 V (the high level). R2 sets the gain on
* vd and R3 the offset from vx, so the two of them move the window. The knee bounds it from below,
* and the open switch of a saturated cell from above: with the drawn cell's fingers the drains swing
* further than the level once allowed. R4, 10 times R1, lowers sense by vddh / 10 with step at vddh
* (the low level), which holds a lone cell's open switch under 3.3 V. That step still follows vddh,
* because the step capacitor's share of the gate line does too.
XR1 sense b vss rhigh w=1u l=73.5u
XR2 b vss vss rhigh w=1u l=77.45u
XR3 vx b vss rhigh w=1u l=161.5u
XR4 step b vss rhigh w=1u l=735u

* offset reference vx, two sg13_hv pMOS diodes on a copy of the core current
* vx follows neither supply. It falls with temperature, so the level rises, which is the slope
* that the knee needs. The pMOS stack moves less with process than vd, so the level keeps its
* spread from slow to fast. XMol holds the sink's drain near that of the core's diode: with the
* sink under a cascode at a fixed share of vddh its current moved 16% over the vddh range.
XMos sink ngate vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMol mid vd sink vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMoc oref ctap mid vss sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMom oref oref vddh vddh sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMoo vx oref vddh vddh sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMd1 vxm vxm vx vx sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMd2 vss vss vxm vxm sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* sg13_lv input pair under sg13_hv cascodes, for inputs near 0.8 V
* The 120 uA tail slews the cells' 22 pF of gate-line bypass at about 5 V/us.
XMt tail ngate vss vss sg13_lv_nmos w=30u l=0.13u ng=4 ad=5.7p as=7.2p pd=31.52u ps=41.62u
XMia ca vd tail vss sg13_lv_nmos w=30u l=0.5u ng=3 ad=7.2p as=7.2p pd=41.44u ps=41.44u
XMib cb b tail vss sg13_lv_nmos w=30u l=0.5u ng=3 ad=7.2p as=7.2p pd=41.44u ps=41.44u
XMca ya cgate ca vss sg13_hv_nmos w=15u l=0.45u ng=2 ad=2.85p as=5.1p pd=15.76u ps=31.36u
XMcb gate cgate cb vss sg13_hv_nmos w=15u l=0.45u ng=2 ad=2.85p as=5.1p pd=15.76u ps=31.36u

* cascode gates at 0.7 vddh, so that the pair keeps 0.6 V of Vds with inputs up to 1.13 V at ss_hot
* With the gates at vdd the pair went into triode at the slow corners, and vcas came out 0.2 V low.
* The tap at 0.5 vddh biases the offset branch's cascode.
XRcg1 vddh cgate vss rhigh w=1u l=69u
XRcg2 cgate ctap vss rhigh w=1u l=46u
XRcg3 ctap vss vss rhigh w=1u l=115u

* load, wide so that the output still has gain 0.16 V under vddh at ss_hot
* At 120 um the level fell by 9 mV as vddh went from 3.15 to 2.85 V at ss_hot, against 4 mV now.
XMya ya ya vddh vddh sg13_hv_pmos w=240u l=1u ng=24 ad=45.6p as=48.6p pd=247.6u ps=268.2u
XMyb gate ya vddh vddh sg13_hv_pmos w=240u l=1u ng=24 ad=45.6p as=48.6p pd=247.6u ps=268.2u

* dominant pole, 1 pF
XCc gate vss cap_cmim w=26u l=26u
.ends pa_bias_cascode_amp
