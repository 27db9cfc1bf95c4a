* pa_input_match: differential L-match from the 100 ohm source to the driver gates
* The kit has no inductor model. The shunt inductor is an estimate of a two-turn spiral in the
* top metals: two coupled halves, a series resistance for Q = 10 at 2.2 GHz and 20 fF from each
* terminal to vss. These elements stand for metal, not drawn devices, so they are plain L, R and C.
.param inm_l_half=1.75n inm_k=0.5 inm_r_half=3.65

.subckt pa_input_match inp inn gp gn bias vss
* series arm and DC block, 0.79 pF
* Sized with cap_bcs in view: the fast corners pull the match up in frequency, and this pair keeps
* S11 under -11 dB at 2.2 GHz there while the slow corners sit near -14 dB.
XCsp inp gp cap_cmim w=22.8u l=22.8u
XCsn inn gn cap_cmim w=22.8u l=22.8u

* shunt arm across the gates, gate bias through its centre tap
* No damping resistor: the driver's input loss and the coil's own Q already hold the loaded Q near 2.3.
RLa gp la {inm_r_half}
LLa la bias {inm_l_half}
LLb bias lb {inm_l_half}
RLb lb gn {inm_r_half}
KL LLa LLb {inm_k}
CLp gp vss 20f
CLn gn vss 20f
CLc bias vss 20f
.ends pa_input_match
