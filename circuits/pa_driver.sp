* pa_driver: always-on pseudodifferential common-source driver with rppd loads
.subckt pa_driver inp inn outp outn ibias vdd vss

* input coupling, 3 pF per side against about 1.2 pF of gate
XCip inp gp cap_cmim w=44.7u l=44.7u
XCin inn gn cap_cmim w=44.7u l=44.7u

* gate bias feeds, 5 kohm so that the source sets the input level
XRtp gp ibias vss rppd w=1u l=20u
XRtn gn ibias vss rppd w=1u l=20u

* bias diode, 1/50 of one side
XMb ibias ibias vss vss sg13_hv_nmos w=12u l=0.45u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XCb ibias vss cap_cmim w=30u l=30u

* common-source pair, sg13_hv so that cut-off at 1.6 V stays within its rating
* 18 mA per side sits at 30 uA/um, gm/ID 4.3 and fT 10 GHz (sg13_hv_nmos L=0.45 table)
XM1p outp gp vss vss sg13_hv_nmos w=600u l=0.45u ng=60 ad=114p as=117p pd=622.8u ps=643.4u
XM1n outn gn vss vss sg13_hv_nmos w=600u l=0.45u ng=60 ad=114p as=117p pd=622.8u ps=643.4u

* drain loads, 45 ohm: the 0.8 V drop is the most upward swing the cells can get
XRlp vdd outp vss rppd w=10u l=1.45u
XRln vdd outn vss rppd w=10u l=1.45u
.ends pa_driver
