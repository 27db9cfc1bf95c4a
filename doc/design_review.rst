Design review
=============

The plan was reviewed before design work started. The reviewers had no part in it and got only the requirements and the plan, and they worked each case by hand or with small scripts. No circuit was simulated in the review. The table keeps what they found, how the plan was fixed, and the bench or run in this repository that covers each case. A second reading of the plan later added the start-up case at the end. Status notes give the first-cut schematic figure at tt where one exists (runs of ``signoff sim signoff/bamco.toml BENCH --corner tt``). Notes marked second cut give the status in this revision.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - The driver is too weak for four cells. They load each side with 1.2 to 2.0 pF, and 5 mA per side swings only 0.17 to 0.26 V, where the cells need 0.35 to 0.45 V.
     - blocks p1db, gain
     - Budget of 10 to 15 mA per side and at least 0.45 V of swing. The first cut runs 18 mA per side and still reaches only 0.36 V at the driver's own 1 dB compression, so the case is still open (see doc/design_notes.md).
     - Project row ``driver_swing`` (bench ``driver``: driver loaded by the four cells and the combiner) and the ``quiescent`` row.
   * - sg13_lv devices on vdd see more than 1.3 V. A driver pair idles at 1.0 to 1.15 V and cuts off past P1dB, and any lv logic device that is off holds all of vdd.
     - blocks vds_lv
     - The driver pair is sg13_hv, with no cascode. Every logic device on vdd is sg13_hv.
     - Rows ``vds_lv`` (bench ``compress``) and ``vds_lv_switching`` (bench ``states``), which scan every sg13_lv instance at every corner.
   * - An open primary is left undriven during a state change. The switch opens before the bias has come up, and the open tank rings to 3.4 to 5 V. With vddh missing, the same happens in steady state.
     - blocks the 3.3 V limit
     - Make-before-break enable sequence in pa_cell. The cascode gate and replica come up on the first enable edge, and the switch opens on the delayed edge (about 12 ns later). On disable, the switch closes first. vddh must be up before RF.
     - Bench ``states`` (1, 2, 3, 4, 3, 2, 1 in one run) with rows ``vds_hv_switching`` and ``vds_lv_switching``. The run with vddh arriving 1 us late is in doc/crossings.md (second cut: no switch, shifter or follower past its limit).
   * - State-1 gain at ss_hot has no margin. A (vdd - Vgs)/R reference loses current when hot, and one cell sits 3 to 8 dB below four.
     - risks gain
     - Constant-gm reference (pa_bias) with start-up, and a replica of the whole stack in each cell. The first cut reaches 8.1 dB in state 1 at tt against 13 dB, so the gain row is still open.
     - Row ``gain`` (bench ``smallsig``) at every corner, and row ``startup``.
   * - Stagger tuning costs more than planned. 1.8 GHz sits 0.8 dB down at nominal and 1.2 dB down at cap_bcs.
     - risks band
     - Secondary about 0.9 nH, loop resonance 1.65 to 1.75 GHz, and the Z-parameter script run at cap_bcs and cap_wcs. The script meets 0.74 dB at cap_bcs with voltage-limited cells. On transistors the band row misses (1.33 dB at tt), because the cells are not voltage-limited at the fixed drive.
     - Row ``band`` (bench ``band``) at every corner. ``python3 -m bamco.combiner`` and its tests, and bench ``combiner`` at the cap corners.
   * - CI time. Five corners, the model bench, ten mismatch samples and faults that rerun compress add up to about 200 core-minutes.
     - misses the CI aim
     - The fault is aimed at an AC bench. Drive levels are placed around the predicted compression point. The solver runs with the default reltol. With the model bench in, ss_cold ran 2.5 times slower than the other corners until rshunt in the [spice] options held the enable NOR's inner node. The CI run at eddd273 took 95 core-minutes.
     - CPU per bench and CI wall time are recorded in README.md.
   * - A probed net is not labelled. Under a layout fault, signoff reaches only labelled nets. A maximum printed with its sign can also meet a max row by being negative.
     - blocks the faults check, risks vds_hv
     - Every net that the stress scan probes is a named net of pa_cell (benches/probes.inc), ready to be labelled. Every maximum is printed as a magnitude.
     - tests/test_stress.py and tests/test_measure.py use maxima of both signs. layout/pa_cell.py labels every net of pa_cell on metal in the top cell (second cut).
   * - The drawn cell's configuration. A kind-analog configuration that includes the locked file is refused.
     - blocks drc, lvs
     - signoff/pa_cell.toml, of kind analog, with its own corners and no locked limits.
     - signoff/pa_cell.toml ends in SIGNOFF PASS in CI (second cut).
   * - Fixed drive levels across corners. Input P1dB spreads about 4 dB, so fixed levels bias P1dB or never compress.
     - costs margin
     - Each deck predicts its levels from its own small-signal gain. A run that never compresses fails.
     - tests/test_measure.py has a known compression curve and one that never compresses.
   * - Switch overdrive at high vdd and low vddh. At 1.6 V and 2.85 V the switch rises to about 35 ohm.
     - risks backoff
     - vddh at least vdd + 1.45 V, with the switch sized at that pairing.
     - Project row ``switch_on_resistance`` (bench ``cell``): 5.7 ohm at tt. At ss_cold with vdd 1.6 V and vddh 3.05 V (crossing run, second cut) it is 6.5 ohm.
   * - The off switch sees 2.6 to 2.9 V at ff_cold, above its 2.6 V budget line.
     - costs margin
     - Switch budget raised to 3.0 V.
     - Row ``vds_hv`` at the ff corners.
   * - The start-up row passes when the reference never starts. If the settle target is the end value of the ramped run, a reference stuck near zero reports close to 0 ns.
     - blocks startup
     - The 5% target is the reference voltage of an operating point of the same corner that is forced into the wanted state and checked (more than 10 mV on the reference resistor, start-up circuit off). A ramped run that never reaches it raises, and no figure is printed.
     - Row ``startup`` (bench ``startup``, whole amplifier). tests/test_post.py covers a stuck reference and one that never settles.

Second review, after the first cut
----------------------------------

The plan was reviewed again against the first cut's figures, with trial changes on a throwaway copy, and fixed as each line below says. Status gives where each case stands in this revision. Figures are from ``signoff run signoff/bamco.toml`` in the clean-clone CI run at commit 94a5eea, with the drawn pa_cell simulated from its extraction inside the whole amplifier, worst over the five locked corners, unless a line names a schematic run.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it, and status
   * - 12. The driver is RC-limited. 45 ohm of rppd against 2.2 pF of cell inputs, and a bare 3 pF coupling cap onto 1.2 pF of gate, left state 1 at 7.9 dB at tt.
     - blocks gain
     - Input L-match with centre-tap gate bias (pa_input_match), shunt-inductor interstage (pa_interstage), neutralized driver split into four devices a side.
     - Row ``gain`` and S11 per state (bench ``smallsig``). Fixed: state 1 is 14.3 dB at ss_hot, and S11 is at most -12.2 dB in every state at every corner.
   * - 13. The stack starves at ss_cold. With vcas at vdd the replica's cascode cannot take its reference, and state 1 fell to 3.5 dB.
     - blocks gain, states
     - vcas made on vddh by the loop in pa_bias. The replica's cascode is four times the stack's ratio and is kept on in an idle cell.
     - Project row ``mirror_vds`` (bench ``quiescent``) and row ``gain``. Fixed: the mirror keeps at least 0.88 V.
   * - 14. The sg13_lv midpoint follows the drain up to the cascode gate at ff_cold.
     - blocks vds_lv, vds_lv_switching
     - vcas follows process and temperature (doc/bias.md). The first cut's rise came partly from kicks on the shared gate line, which the cells' local bypass and charge cancellation removed (doc/design_notes.md). A 3 kohm bleed does not hold it, because the primary's current charges the midpoint while the common source turns off.
     - Rows ``vds_lv`` and ``vds_lv_switching``. ``vds_lv`` is fixed (at most 1.17 V). ``vds_lv_switching`` was 1.45 V at ss_hot in the second cut, set by the single saturated cell of state 1, and is fixed by the level by state (third review, case 27).
   * - 15. Switch-gate overshoot lifts the switch-gate driver above vddh.
     - blocks vds_hv_switching
     - Series rppd of 1 kohm between the driver and the switch gate (about 1.6 ns with the gate's 1.6 pF).
     - Row ``vds_hv_switching``. Fixed: 3.24 V at ff_cold with the drawn cell. The extraction first showed 3.40 V on the idle level shifter, whose hia node was kicked by the switch-gate nets, until those nets were shielded in the layout (doc/design_notes.md).
   * - 16. The cells run out of headroom at ss_hot.
     - blocks p1db, drain_efficiency
     - Common source 2.5 times wider, vcas of 1.71 V at ss_hot from the loop, load of 102 ohm per cell.
     - Row ``p1db`` with the drain minimum printed (bench ``compress``). Fixed: 16.14 dBm at ss_hot with a drain minimum of 0.54 V at P1dB.
   * - 17. A resistively fed driver on vdd cannot swing 0.6 V at ss_hot.
     - blocks p1db
     - The driver stays resistively fed from vdd (the specification's topology), at 16 mA a side into 40 ohm, and the interstage carries no DC.
     - Project row ``driver_swing`` (bench ``driver`` at 1.8, 2.2 and 2.5 GHz, swing at the cell gates). Still open and listed.
   * - 18. A constant-gm core holds gm, not current, so a resistively fed driver would go into triode at both hot corners.
     - blocks gain, p1db
     - The driver's reference is V/R with R built from units of its own drain feed.
     - The driver bench prints its DC drop at every corner (``drop_v``). Fixed (see doc/bias.md).
   * - 19. High-Q networks fail the band row.
     - blocks band
     - Input loaded Q near 2.3, interstage Q near 3.
     - Row ``band`` and the driver bench at three frequencies. Fixed with the drawn cell and the band drive at +6 dBm, 10.4 dB past the input P1dB of tt: at most 0.98 dB (ss_hot), and 0.97 dB after the interstage went to 2.36 nH for the redrawn cell. At +2 dBm it was 1.14 dB there. With pa_cell's schematic netlist it is 1.21 dB at ss_hot (whole run outside CI, listed in signoff/pending).
   * - 20. In state 1 the driver's Cgd with an inductive load gives a negative input conductance.
     - risks rollett_k, rollett_delta
     - Cross-coupled neutralization, 174 fF, set at ff_cold.
     - Rows ``rollett_k`` and ``rollett_delta`` in every state at every corner. Fixed: K at least 5.88, delta at most 0.9996. The planted fault ``neutralization_same_side`` drops K to 0.48 at tt.
   * - 21. CI time is at the edge.
     - costs margin
     - Faults aimed at short benches. The drawn cell is simulated from Magic's extraction with its parallel fingers merged, because Magic's 620 separate fingers ran ten times slower.
     - CPU per bench and the CI time in README.md.
   * - 22. A threshold-tracking vcas_ref cannot span ff_cold and the slow corners.
     - blocks vds_lv, or gain and p1db
     - The level is a diode's Vgs plus 2.5 times the core's PTAT drop, amplified by 2.22 with a vddh term (doc/bias.md). It gives 1.33 V at ff_cold, 1.53 V at tt and 1.70 V at ss_hot.
     - vcas_ref at every corner (bench ``quiescent``), rows ``vds_lv`` and ``vds_lv_switching``, and the crossings (doc/crossings.md). ``vds_lv`` is met, and ``vds_lv_switching`` with the level by state (case 27).
   * - 23. With a loaded Q of 3 or less the interstage is limited by current.
     - blocks p1db
     - Driver at 16 mA a side, no step-up in the interstage (a step-up of 1.3 costs 30% more driver current for the same gate swing).
     - Bench ``driver`` and row ``quiescent``. Partly fixed: P1dB is met at every corner, the swing row is still open (case 17).
   * - 24. A driver fed from vddh powers the RF path from a rail that the specification does not provide.
     - blocks acceptance
     - The driver is on vdd. vddh carries the switch gates, the cascode-gate loop and the followers.
     - Bench ``quiescent`` prints each supply's power. Fixed: vddh carries 3.3 mW at tt.
   * - 25. A microamp vcas_ref cannot charge a newly enabled cell's cascode gates before its switch opens.
     - risks vds_hv_switching, states
     - A source follower on vddh in each cell, 320 um at 0.2 mA, with its supply switched by a second level shifter. The switch opens on the delayed edge.
     - Bench ``states`` prints each cell's vcas when its switch opens. Fixed: within 35 mV of vcas_ref at every corner.
   * - 26. An interstage centred on state 1 costs 4 to 7 dB at 2.2 and 2.5 GHz in state 4.
     - risks band, p1db
     - The interstage peaks near 2.05 GHz with four cells on and near 2.4 GHz with one. Centring it at 2.2 GHz in state 4 cost 1.3 to 2.1 dB of state-1 gain at ss_hot.
     - Rows ``band`` and ``gain``. Both are met.

Third review, after the second cut
----------------------------------

The third review read the second cut's netlists and waveforms and tried an ideal 0.2 V offset of the gate line in states 1 and 2 on a throwaway copy. Five of its cases are about the cascode-gate level by state, and five more (29, 30, 31, 34 and 35) about the cells' idle current at the hot corners, the gate bias on RF onset and the driver's bound. Figures are from the clean-clone CI run at cab2546 (extracted pa_cell, worst over the five locked corners) or from the crossing runs of the same circuits (doc/crossings.md), as each line says.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it, and status
   * - 27. One cascode-gate level cannot serve both the knee and the lone cell: in state 1 the midpoint reached 1.447 V at ss_hot, 1.437 V at ff_hot and 1.339 V at tt.
     - blocks vds_lv_switching
     - A low level, vddh / 15 under the high one, with one or two cells on (pa_select, and the loop's target and a step capacitor in pa_bias, doc/bias.md).
     - Row ``vds_lv_switching``, and the states bench prints each dwell's largest sg13_lv Vds. Fixed: the largest sg13_lv Vds of the states run is 1.181 V at tt, 1.232 V at ss_hot, 1.132 V at ss_cold, 1.254 V at ff_hot, 1.109 V at ff_cold, against 1.3 V.
   * - 28. Kicks on the shared gate line: a follower switching on lifted vcas 40 to 60 mV at ff_hot, three turn-offs crept the line 30 mV at ss_hot.
     - costs margin on vds_lv_switching
     - XCcomp re-sized for the line with its step capacitor, and the reference boost on a mirror of its own so that the level steps leave the core alone.
     - The states bench prints each on cell's vcas against the level of its state (the loop's level from operating points of states 1 and 4), averaged over two periods of f0, from 5 ns after its own step. Fixed: at most 20.7 mV (ss_hot), against 30 mV.
   * - 32. A step down cannot finish before the leaving cell turns off at ff_hot: the follower pulls down only through 7.5 kohm, and a select read from the switches alone can never lead the closure.
     - blocks vds_hv_switching
     - The select reads the leaving enable on a step down and the joining cell's sensed switch on a step up. A pulse from pa_select drives a sink on every cell's vcas. The leaving switch closes about 4 ns later than before, and the leaving bias waits on its own switch gate, sensed high.
     - The states bench prints, at each step down, when the remaining cells' vcas is within 30 mV of the low level, when the leaving switch gate passes vdd + 1.2 V and when the leaving vcas falls under 1.0 V, with the smallest leads as states.low_lead_min_ns and states.bias_off_lead_min_ns. Fixed: the remaining cells reach the low level at least 3.2 ns (ff_cold) before the leaving switch gate passes vdd + 1.2 V, and the leaving vcas falls under 1.0 V at least 6.9 ns (ff_cold) after it. Row ``vds_hv_switching`` is met at 3.255 V. The states run at the ff, 105 C, 1.4 V crossing (`signoff sim crossings/crossings.toml states --corner ff_hot_low` at cfcde13, outside CI) gives leads of 9.1 and 12.3 ns, sg13_lv at most 1.273 V and sg13_hv at most 2.945 V.
   * - 33. The low level cuts the cells' current: 3.93 to 3.52 mA per side at ss_hot, and state-1 gain from 14.31 to 13.40 dB.
     - risks gain
     - pa_bias adds about 20% to each cell's reference while the level is low. The loss is 15 to 19% over the corners, so the boost leaves the state-1 idle current within 5% of the state-4 one.
     - The quiescent bench prints cell 1's idle current in state 4 and, from 1.5 us on, in state 1, and row ``gain`` covers state 1 at every corner. Fixed: state 1 against state 4, per side: 3.81 against 3.78 mA at tt, 4.05 against 3.93 mA at ss_hot, 2.36 against 2.40 mA at ss_cold, 5.97 against 5.71 mA at ff_hot, 3.58 against 3.57 mA at ff_cold. State-1 gain: 17.98 dB at tt, 14.46 dB at ss_hot, 15.55 dB at ss_cold, 19.32 dB at ff_hot, 20.57 dB at ff_cold.
   * - 29. The hot cells idle in class A: 5.71 mA a side at ff_hot and 5.8 mA at ff, 105 C, 1.4 V against 3.78 mA at tt, and P1dB 14.65 dBm at that crossing.
     - blocks P1dB at the crossings
     - A cap on each cell's reference after the split, from a reference of MOS devices alone set at 105 C (pa_bias_cap, doc/bias.md).
     - The quiescent bench prints each cell's current per side in states 4 and 1, and compress runs at every crossing. Fixed for P1dB: 16.04 dBm at ff_hot_low and 16.52 dBm at ss_hot_bcs (crossing runs), 17.40 dBm at ff_hot (CI). State 4 is at most 1.08 times tt at every corner and crossing (4.08 mA at ff_hot). Still open and listed: state 1 runs 4.28 mA at ff_hot, 1.13 times tt.
   * - 30. Gate-bias memory on RF onset: the driver's common-mode step reached the cell gates through the coupling caps and the output rose 0.7 dB from 10 to 40 ns at ss_hot.
     - costs P1dB margin and model time
     - 20 pF series caps after the driver and a fifth interstage coil with its centre tap on vss, which holds the node after the caps in common mode (pa_interstage). A stiffer vb was tried and not kept (doc/design_notes.md, RF onset).
     - compress prints its top level's drift from 10-19 ns to 31-40 ns (onset_drift_db) at every corner. Fixed: at most 0.022 dB (ss_hot) in CI, at most 0.021 dB at the crossings.
   * - 31. The driver's swing is bounded by sqrt(I R_eq V_h) at a step-up of sqrt(I R_eq / V_h).
     - driver_swing out of reach inside the quiescent row
     - Step-ups of 1.15 to 1.34 tried with smaller series caps and retuned coils. They raised the swing at 2.2 GHz but not at 1.8 GHz and failed the band row, so the 20 pF caps stay. The bound with this design's numbers is 0.42 V at ss_hot.
     - Driver bench and the record in doc/design_notes.md (driver swing). Still open and listed: 0.349 V at ss_hot in CI, with the analysis that puts 0.45 V out of reach.
   * - 34. No resistor-based cap holds both ss_hot and its bcs crossing, which differ only in the resistors.
     - risks gain, or P1dB at ss_hot_bcs
     - The cap reference has no resistor: an sg13_hv pair in weak inversion over a triode sg13_lv device gated by a strongly inverted diode. It is 5.18 to 5.29 uA at 105 C over ss, ff, both resistor corners and both supplies (trial decks).
     - quiescent at ss_hot and ss_hot_bcs, smallsig state 1 at ss_hot, compress at ss_hot and ss_hot_bcs. P1dB 16.26 dBm at ss_hot (CI) and 16.52 dBm at ss_hot_bcs (crossing run). Still open and listed: state-1 gain is 13.77 dB at ss_hot against the plan's 14 dB, the trade with the idle current at ff_hot.
   * - 35. A cap in the bias core would pull vcas_ref down at the hot corners.
     - blocks P1dB at ff_hot and the crossing
     - The cap acts on iref1 to iref4 alone, after the split. vpd, vd, the start-up sense and both amplifier tails stay on the uncapped core.
     - vcas_loop prints vpd and vcas_ref at every corner and crossing. Fixed: with the cap in and the old level, vcas_ref at the five corners was the same to four digits as without it (quiescent bench).
   * - 36. The model would fit states 1 and 2 at the high level, about 0.6 to 1 dB high at -5 dBm.
     - blocks model_agreement
     - benches/model/cells.sp takes cells 1 and 2 from a pa_bias held at the low level and cells 3 and 4 from one held high, and the model keeps each state's level. benches/model/driver.sp carries pa_select.
     - Row ``model_agreement`` at every corner, ss_hot and ss_cold among them. Fixed: 0.17 dB at tt, 0.20 dB at ss_hot, 0.34 dB at ss_cold, 0.15 dB at ff_hot, 0.08 dB at ff_cold, against 1 dB.

Fourth review, after the level by state
---------------------------------------

The fourth review read the states run of the third cut at all five corners and checked the revised plan at limits, errors and mode changes. Cases 40 and 43 were answered with the class-AB cap and the level independent of vddh, and cases 37, 38, 39, 41, 42 and 44 with the sensed switch opening, the shorter runs and the set-up in a virtual environment.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it, and status
   * - 40. The cascode-gate level depends on vddh: at ss, 105 C, 1.4 V with vddh at 3.15 V the high level fell from 1.702 to 1.644 V and P1dB to 15.91 dBm.
     - blocks p1db at an allowed supply pairing
     - The loop's offset comes from vx, two sg13_hv pMOS diodes on a copy of the core current, in place of vddh (doc/bias.md). The low level's step stays at vddh / 15, because the step capacitor's share of the gate line follows vddh too.
     - Crossings ss_hot_vddh_high and ff_cold_vddh_low with compress, states and vcas_loop (doc/crossings.md). Fixed: the level moves 4 mV from 2.85 to 3.15 V at ss_hot, and P1dB at ss_hot_vddh_high is 16.27 dBm.
   * - 43. A specific-current cap reference set at tt falls to about 0.91 times tt at 105 C, and a boost from the uncapped core would put states 1 and 2 near 1.15 times tt at ff_hot.
     - risks gain at ss_hot, and the cap in states 1 and 2
     - The cap's level is set at 105 C, where it must bite. The reference falls with temperature (6.6 uA at 27 C, 5.2 uA at 105 C), so it stays clear of the core at 27 C and below, and no temperature term was needed. The boost copies the capped current.
     - quiescent prints the current in states 1 and 4 at every corner and crossing, smallsig state 1 at ss_hot. The tt current is the core's to five digits. Still open and listed: state 1 at ff_hot is 1.13 times tt, because the boost adds more than the low level takes there, and state-1 gain at ss_hot is 13.77 dB.
   * - 37. The step up waits on an rhigh and cap_cmim delay that does not track the follower, and the states bench read state 3 before it had settled (14.74 dBm at ss_hot, 16.00 dBm after the step down).
     - misses the plan's 25 ns, and misstates the per-state outputs
     - The switch opens on a sense of the follower's own current (XMrs, one finger of the follower) that sets a latch (Design notes, enable steps). The states bench prints for every step the time from the enable edge until the output stays within 0.5 dB of the dwell's reading, with the events on the way, and refuses a dwell whose output is not there when its reading window opens.
     - Project row ``state_step_time`` at every corner. Fixed: the slowest step up and the slowest step down take 19.8 and 19.3 ns at ss_hot, 18.6 ns at ss_cold and 14.1 ns at tt, and 20.5 ns at the slowest crossing (ss_hot_bcs, run outside CI) (clean-clone CI at 4a34587). The per-state outputs in the datasheet are readings of the first dwell of each state, which settled by 19.8 ns.
   * - 38. CI took 46.8 minutes and 282 core-minutes at b996a1f.
     - risks every landing
     - The driver bench runs 2.2 GHz in CI and ``make driver_band`` the band edges. Band runs 22 ns, the four-cell backoff levels 20 ns, the model bench's runs 9, 6 and 16 ns and the states dwells 30 ns, each checked at one corner before and after (Design notes, shortened runs and enable steps). Mismatch keeps 40 ns, because its second harmonic moves by more than the rule in a shorter run.
     - README's run time from the clean-clone run: 15.4 minutes of wall time and 96.9 core-minutes at 4a34587, alone on the machine. Open again: at 9be78bc (circuits of 8bf1ad0), with the fingers as extracted and 40 ns band runs, 25.3 minutes alone (within the specification's 30) and 168.2 core-minutes against the plan's 130 (signoff/pending, ci_time).
   * - 39. make setup fails where the distribution's python3 is an externally managed environment.
     - blocks a new user
     - make setup builds .venv, installing python3-venv where it is missing, and every target and every post script of signoff runs Python from it.
     - ``.ci/run`` on a clean clone with an empty HOME and only the distribution's python3 on the PATH (clean-clone CI at 4a34587). Fixed.
   * - 41. The 25 ns step does not close at ss_hot with the third cut's pieces.
     - risks the enable budget
     - The follower's supply switch is twice as wide and its shifter's pull-downs wider. The latch, the shifters, the switch-gate driver and the open sense are sized for the drawn cell's wiring, and pa_select's shifter loads lsb with one small inverter.
     - The states bench prints each piece at every step. At ss_hot (clean-clone CI at 4a34587): vcas within 50 mV of vcas_ref at 9.3 ns, the latch set 1.8 ns after that, the switch gate under vdd 1.9 ns after the latch, open sensed 0.8 ns after the gate, the output settled at 19.8 ns. Fixed.
   * - 42. A switch-open condition read from vcas fights the level step.
     - risks the states row and vds_hv_switching
     - The sense sets a latch (go) that only the cell's own falling enable clears.
     - The states bench counts switch-gate crossings of vddh/2 per dwell, on the gate averaged over two periods, beyond the one of the joining or leaving cell (extra_switch_edges). Fixed: 0 at every corner (clean-clone CI at 4a34587).
   * - 44. Cutting the runs alone does not reach the CI budget, so the CPU per transient must come down first.
     - risks the CI aim
     - Where the CPU of one 40 ns transient goes was measured with rusage: 83% device load, 3.9 Newton iterations per point. Step limit, saved vectors, tolerances and method were tried (Design notes, CPU of a whole-amplifier transient). Only vntol = 1e-4 on the RF benches' option line held the figures within the rule, for 5.5% fewer iterations. Every cut in time points moved AM-PM by about 0.5 deg or the gain by more than 0.02 dB.
     - The plan's 25 s for one 40 ns transient alone is still missed, at about 60 s with the fingers as extracted, and stands in signoff/pending (transient_cpu). The CI wall time is met and its CPU is not (case 38).
   * - Benches merged pa_cell's fingers into ng devices, whose 36 ohm gate resistance hid 3.9 V on the open switch and the band miss.
     - blocks vds_hv_switching, band
     - Fingers as m instances; drawn cascode-gate rppd; lower levels.
     - New stress rows; tests/test_extraction_netlist.py.
   * - Band runs of 22 ns read 2.5 GHz 0.21 dB low at ss_hot and hid 1.005 dB at ss_hot_bcs.
     - blocks band at a crossing
     - 40 ns runs at 1/128 of the period; c_out 3% larger.
     - Band bench, crossing run at 8bf1ad0: 0.94 dB worst.
