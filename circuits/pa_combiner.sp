* BAMCO series transformer combiner
* The kit has no inductor model, so each transformer is coupled inductors with series resistors
* for the winding loss (Q = 13 at 2.2 GHz). Those resistors and the bond-wire ones are loss
* models, not drawn resistors, which is why they are not rppd.
.include $ROOT/circuits/pa_combiner_values.sp

.subckt pa_combiner out1_p out1_n out2_p out2_n out3_p out3_n out4_p out4_n vddpa rf_out vss
* transformer 1
* Each primary is two halves around the centre tap. With comb_k_half = 0.5 the whole primary is
* 3 comb_lp_half and couples to its secondary with 0.75. In common mode the halves oppose, so each
* drain sees comb_lp_half (1 - comb_k_half) to vddpa, about 0.78 nH, with no coupling to the
* secondary. Even-mode stability of the cells has to be checked against that.
RP1A out1_p p1a {comb_rp_half}
LP1A p1a vddpa {comb_lp_half}
LP1B vddpa p1b {comb_lp_half}
RP1B p1b out1_n {comb_rp_half}
RS1 s0 s0r {comb_rs}
LS1 s0r s1 {comb_ls}
KP1 LP1A LP1B {comb_k_half}
KA1 LP1A LS1 {comb_k_half_sec}
KB1 LP1B LS1 {comb_k_half_sec}
XCT1 out1_p out1_n cap_cmim w={comb_ctune_w} l={comb_ctune_l} m={comb_ctune_m}

* transformer 2
RP2A out2_p p2a {comb_rp_half}
LP2A p2a vddpa {comb_lp_half}
LP2B vddpa p2b {comb_lp_half}
RP2B p2b out2_n {comb_rp_half}
RS2 s1 s1r {comb_rs}
LS2 s1r s2 {comb_ls}
KP2 LP2A LP2B {comb_k_half}
KA2 LP2A LS2 {comb_k_half_sec}
KB2 LP2B LS2 {comb_k_half_sec}
XCT2 out2_p out2_n cap_cmim w={comb_ctune_w} l={comb_ctune_l} m={comb_ctune_m}

* transformer 3
RP3A out3_p p3a {comb_rp_half}
LP3A p3a vddpa {comb_lp_half}
LP3B vddpa p3b {comb_lp_half}
RP3B p3b out3_n {comb_rp_half}
RS3 s2 s2r {comb_rs}
LS3 s2r s3 {comb_ls}
KP3 LP3A LP3B {comb_k_half}
KA3 LP3A LS3 {comb_k_half_sec}
KB3 LP3B LS3 {comb_k_half_sec}
XCT3 out3_p out3_n cap_cmim w={comb_ctune_w} l={comb_ctune_l} m={comb_ctune_m}

* transformer 4
RP4A out4_p p4a {comb_rp_half}
LP4A p4a vddpa {comb_lp_half}
LP4B vddpa p4b {comb_lp_half}
RP4B p4b out4_n {comb_rp_half}
RS4 s3 s3r {comb_rs}
LS4 s3r s4 {comb_ls}
KP4 LP4A LP4B {comb_k_half}
KA4 LP4A LS4 {comb_k_half_sec}
KB4 LP4B LS4 {comb_k_half_sec}
XCT4 out4_p out4_n cap_cmim w={comb_ctune_w} l={comb_ctune_l} m={comb_ctune_m}

* output capacitor and bond wires
XCOUT pad s4 cap_cmim w={comb_cout_w} l={comb_cout_l} m={comb_cout_m}
LBOUT pad bout {comb_lbond}
RBOUT bout rf_out {comb_rbond}
LBGND s0 bgnd {comb_lbond}
RBGND bgnd vss {comb_rbond}
.ends pa_combiner
