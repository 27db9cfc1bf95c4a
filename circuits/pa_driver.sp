* pa_driver: always-on pseudodifferential common-source driver with rppd drain feeds
.subckt pa_driver gp gn outp outn ibias vdd vss

* bias diode, 1/45 of one side for 16 mA; its node feeds the gates through the input inductor's centre tap
XMb ibias ibias vss vss sg13_hv_nmos w=13.4u l=0.45u ng=2 ad=2.55p as=4.56p pd=14.16u ps=28.16u
XCb ibias vss cap_cmim w=30u l=30u

* common-source pair, 600u per side at 16 mA, sg13_hv so that cut-off at 1.6 V stays within its rating
* The kit's model puts a fixed gate resistance (rgo, 35 ohm) on every instance whatever its finger
* count. A single 600u device showed 33 ohm in series with its gate, which held the input network
* to 0.8 V per volt of EMF, so each side is split into four devices.
XM1pa outp gp vss vss sg13_hv_nmos w=150u l=0.45u ng=15 ad=30p as=30p pd=166u ps=166u
XM1pb outp gp vss vss sg13_hv_nmos w=150u l=0.45u ng=15 ad=30p as=30p pd=166u ps=166u
XM1pc outp gp vss vss sg13_hv_nmos w=150u l=0.45u ng=15 ad=30p as=30p pd=166u ps=166u
XM1pd outp gp vss vss sg13_hv_nmos w=150u l=0.45u ng=15 ad=30p as=30p pd=166u ps=166u
XM1na outn gn vss vss sg13_hv_nmos w=150u l=0.45u ng=15 ad=30p as=30p pd=166u ps=166u
XM1nb outn gn vss vss sg13_hv_nmos w=150u l=0.45u ng=15 ad=30p as=30p pd=166u ps=166u
XM1nc outn gn vss vss sg13_hv_nmos w=150u l=0.45u ng=15 ad=30p as=30p pd=166u ps=166u
XM1nd outn gn vss vss sg13_hv_nmos w=150u l=0.45u ng=15 ad=30p as=30p pd=166u ps=166u

* cross-coupled neutralization, 174 fF
* Set for zero residual feedback at ff_cold with cap_bcs. At ss with cap_wcs it is about 35 fF over
* Cgd, and K stays above 7 there.
XCnp outn gp cap_cmim w=10.7u l=10.7u
XCnn outp gn cap_cmim w=10.7u l=10.7u

* drain feeds, 40 ohm: 0.64 V of drop at 16 mA
* The drop is the driver's linear swing limit, and with vdd at 1.4 V it still leaves the bottom of
* the swing near 0.35 V at its 1 dB point.
XRlp vdd outp vss rppd w=10u l=1.27u
XRln vdd outn vss rppd w=10u l=1.27u
.ends pa_driver
