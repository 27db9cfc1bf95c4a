* pa_bias: constant-gm reference with start-up, PMOS mirror outputs for the driver and cells
.subckt pa_bias vdd vddh vss iref_drv iref1 iref2 iref3 iref4 vcas_gate vcas_ref

* NMOS pair, 1:4
* 100 uA in 100 um is 1 uA/um at gm/ID 12, and L = 1 um gives gm/gds above 100 (sg13_hv_nmos L=1.00 table).
* sg13_hv because the drain of XMn2 sits near vdd in the state near zero current.
XMn1 ngate ngate vss vss sg13_hv_nmos w=100u l=1u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
XMn2 pgate ngate degen vss sg13_hv_nmos w=400u l=1u ng=40 ad=76p as=79p pd=415.2u ps=435.8u

* degeneration, about 720 ohm for 100 uA (gm of XMn1 comes out at 0.85/R in moderate inversion)
XRs degen vss vss rppd w=2u l=5.35u

* PMOS mirror
* 0.27 uA/um is gm/ID 12, so the driver output keeps 0.27 V of headroom at ss_hot.
* L = 1 um gives gm/gds near 870, so the spread of output voltages moves the copies by about 1%.
XMp1 pgate pgate vdd vdd sg13_hv_pmos w=370u l=1u ng=37 ad=71.8p as=71.8p pd=394.4u ps=394.4u
XMp2 ngate pgate vdd vdd sg13_hv_pmos w=370u l=1u ng=37 ad=71.8p as=71.8p pd=394.4u ps=394.4u

* cell outputs, 2:1 for 200 uA each
* The replica current also slews each cell's gate bias onto its coupling caps at enable,
* so 200 uA keeps that under 15 ns.
XMc1 iref1 pgate vdd vdd sg13_hv_pmos w=740u l=1u ng=74 ad=140.6p as=143.6p pd=768.1u ps=788.7u
XMc2 iref2 pgate vdd vdd sg13_hv_pmos w=740u l=1u ng=74 ad=140.6p as=143.6p pd=768.1u ps=788.7u
XMc3 iref3 pgate vdd vdd sg13_hv_pmos w=740u l=1u ng=74 ad=140.6p as=143.6p pd=768.1u ps=788.7u
XMc4 iref4 pgate vdd vdd sg13_hv_pmos w=740u l=1u ng=74 ad=140.6p as=143.6p pd=768.1u ps=788.7u

* driver output, 133 fingers against 37 for 360 uA
XMd iref_drv pgate vdd vdd sg13_hv_pmos w=1330u l=1u ng=133 ad=254.2p as=254.2p pd=1391u ps=1391u

* start-up sense inverter
* Ratioed 20:1 in W/L so that start falls well before ngate is up. The long pull-up leaks
* under 0.2 uA once the reference runs, which is all the start-up draws.
XMs2 start ngate vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMs3 start ngate vdd vdd sg13_hv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* start-up pull-down on the mirror gate
* About 80 uA at 1 V of gate drive, well above the 18 uA that a 1.6 V/us ramp can couple into the
* 11 pF on pgate.
XMs1 pgate start vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* cascode-gate level: a divider on vddh sets the followers' gate line
XRv1 vddh vcas_gate vss rppd w=1u l=24u
XRv2 vcas_gate vss vss rppd w=1u l=65u
* replica follower, one finger of the cells' four at a quarter of their current
XMvfp vrfd vss vddh vddh sg13_hv_pmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMvf vrfd vcas_gate vcas_ref vss sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XRvs vcas_ref vss vss rppd w=1u l=104u
.ends pa_bias
