* pa_interstage: one differential shunt inductor across each cell's gates, bias through the centre tap
* The kit has no inductor model. Each inductor is an estimate of a two-turn spiral in the top
* metals: two coupled halves, a series resistance for Q = 10 at 2.2 GHz and 20 fF from each
* terminal to vss. These elements stand for metal, not drawn devices, so they are plain L, R and C.
*
* The cells' 3.8 pF coupling caps tie each gate pair to the driver's drains, so the four coils, the
* gates, the drains and the wires form one tank with the drain feeds as its main load. We chose no
* voltage step-up because at a fixed loaded Q every step of 1.3 costs the driver 30% more current
* for the same gate swing. The tank peaks near 2.05 GHz with four cells on and near 2.4 GHz with one,
* where the off cells' gates fall from about 1.5 to 0.6 pF. That places state 1, the state that sets
* the gain row, close to 2.2 GHz. The halves went from 2.4 to 2.36 nH when the drawn cell's gate
* wiring grew by about 10 fF a side, which had lowered the tank and cost the band row 0.03 dB.
.param ist_l_half=2.36n ist_k=0.5 ist_r_half=4.92

.subckt pa_interstage g1p g1n c1 g2p g2n c2 g3p g3n c3 g4p g4n c4 vss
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
