* pa_driver: always-on pseudodifferential common-source driver with rppd drain feeds
.subckt pa_driver gp gn outp outn ibias vdd vss

* bias diode, 1/40 of one side; its node feeds the gates through the input inductor's centre tap
XMb ibias ibias vss vss sg13_hv_nmos w=15u l=0.45u ng=2 ad=2.85p as=5.1p pd=15.76u ps=31.36u
XCb ibias vss cap_cmim w=30u l=30u

* common-source pair, sg13_hv so that cut-off at 1.6 V stays within its rating
XM1p outp gp vss vss sg13_hv_nmos w=600u l=0.45u ng=60 ad=114p as=117p pd=622.8u ps=643.4u
XM1n outn gn vss vss sg13_hv_nmos w=600u l=0.45u ng=60 ad=114p as=117p pd=622.8u ps=643.4u

* cross-coupled neutralization of Cgd, 150 fF
XCnp outn gp cap_cmim w=10u l=10u
XCnn outp gn cap_cmim w=10u l=10u

* drain feeds, 28 ohm: about 0.4 V of drop at 14 mA
XRlp vdd outp vss rppd w=10u l=0.9u
XRln vdd outn vss rppd w=10u l=0.9u
.ends pa_driver
