* pa_interstage: series caps after the driver, a common-mode coil, and a differential shunt inductor at each cell's gates
* The kit has no inductor model. Each inductor is an estimate of a two-turn spiral in the top
* metals: two coupled halves, a series resistance for Q = 10 at 2.2 GHz and 20 fF from each
* terminal to vss. These elements stand for metal, not drawn devices, so they are plain L, R and C.
*
* The cells' 3.8 pF coupling caps tie each gate pair to xp and xn, so the five coils, the gates,
* the drains and the wires form one tank with the drain feeds as its main load. Smaller series
* caps step the drains up to the gates (1.22 with 6.7 pF) and raise the swing at 2.2 GHz, but the
* narrower tank misses the band row, and tuned back inside it the swing at 1.8 GHz does not rise.
* The off cells' gates fall from about 1.5 to 0.6 pF, so the tank moves up in state 1, the state
* that sets the gain row. The halves went from 2.8 to 2.7 nH with the cascode-gate resistors in
* pa_cell, which cost the cells gain at 2.5 GHz: 2.8 nH left 2.5 GHz 1.06 dB under 2.2 GHz at
* ss_hot, 2.7 nH 0.99 dB, for 0.2 dB of state-1 gain there.
.param ist_l_half=2.70n ist_k=0.5 ist_r_half=5.81

.subckt pa_interstage dp dn xp xn g1p g1n c1 g2p g2n c2 g3p g3n c3 g4p g4n c4 vss
* series caps, 20 pF, and the fifth coil with its centre tap on vss
* The driver's drains step down in common mode by 0.05 to 0.16 V within 3 ns as it compresses.
* With the cells' coupling caps on the drains the step reached the cell gates and took 20 ns to
* leave through their gate feed (XRg and the replica). These caps take the step instead, because
* the coil holds xp and xn at vss in common mode while it tunes with the other four.
XCsp dp xp cap_cmim w=66.61u l=66.61u m=3
XCsn dn xn cap_cmim w=66.61u l=66.61u m=3
Xlx xp xn vss vss pa_shunt_inductor

Xl1 g1p g1n c1 vss pa_shunt_inductor
Xl2 g2p g2n c2 vss pa_shunt_inductor
Xl3 g3p g3n c3 vss pa_shunt_inductor
Xl4 g4p g4n c4 vss pa_shunt_inductor
.ends pa_interstage

.subckt pa_shunt_inductor a b centre vss
RLa a la {ist_r_half}
LLa la centre {ist_l_half}
LLb centre lb {ist_l_half}
RLb lb b {ist_r_half}
KL LLa LLb {ist_k}
Ca a vss 20f
Cb b vss 20f
Cc centre vss 20f
.ends pa_shunt_inductor
