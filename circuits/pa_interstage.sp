* pa_interstage: one differential shunt inductor across each cell's gates, bias through the centre tap
* With each cell's coupling capacitors it forms an L-match from the driver's drains.
* The kit has no inductor model. Each inductor is an estimate of a one- or two-turn spiral in the
* top metals: two coupled halves, a series resistance for Q = 10 at 2.2 GHz and 20 fF from each
* terminal to vss. These elements stand for metal, not drawn devices, so they are plain L, R and C.
.param ist_l_half=1.73n ist_k=0.5 ist_r_half=3.6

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
