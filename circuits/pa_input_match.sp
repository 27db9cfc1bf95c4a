* pa_input_match: differential L-match from the 100 ohm source to the driver gates
* The kit has no inductor model. The shunt inductor is an estimate of a two-turn spiral in the
* top metals: two coupled halves, a series resistance for Q = 10 at 2.2 GHz and 20 fF from each
* terminal to vss. These elements stand for metal, not drawn devices, so they are plain L, R and C.
.param inm_l_half=2.07n inm_k=0.5 inm_r_half=4.3

.subckt pa_input_match inp inn gp gn bias vss
* series arm and DC block
XCsp inp gp cap_cmim w=19.7u l=19.7u
XCsn inn gn cap_cmim w=19.7u l=19.7u

* shunt arm across the gates, gate bias through its centre tap
RLa gp la {inm_r_half}
LLa la bias {inm_l_half}
LLb bias lb {inm_l_half}
RLb lb gn {inm_r_half}
KL LLa LLb {inm_k}
CLp gp vss 20f
CLn gn vss 20f
CLc bias vss 20f
.ends pa_input_match
