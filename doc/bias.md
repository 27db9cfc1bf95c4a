# pa_bias

pa_bias is the always-on bias of BAMCO. A constant-gm core of sg13_lv NMOS sets the cells' references, so that the cells' common source, which is the same device type at the same density, keeps its gm over the corners, and a cap from a second reference holds their idle current at the hot corners. The driver gets a current of V/R form with R built from its own drain-feed resistor, so that its DC drop holds. The cascode-gate level vcas_ref is made on vddh by a feedback amplifier that follows process speed and temperature, and each cell copies it with a source follower.

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.4 to 1.6 V |
| vddh | supply | 2.85 to 3.15 V, for the cascode-gate amplifier |
| iref1 to iref4 | current out | 200 uA at tt into each cell's stack replica (pa_cell port `iref`) |
| iref_drv | current out | 360 uA at tt into the driver's bias diode (pa_driver port `ibias`) |
| vcas_gate | voltage out | gate line of the four cells' vcas followers |
| vcas_ref | voltage out | source of the replica follower, equal to each enabled cell's vcas |
| high_n, high_p | in, vddh logic | level of the state from pa_select: high_p at vddh (high_n at 0) with three or four cells on |

## Core and references

XMn1 (10 um) and XMn2 (40 um) are sg13_lv at L = 0.13 um with the rppd XRs under XMn2, mirrored by sg13_hv PMOS. They run 40 uA a branch at 4 uA/um, the density of the cells' replica diode. A diode stacked on XMn1 biases XMc2, which holds the drain of XMn2 at that of XMn1, because short devices are sensitive to their Vds. The cell outputs are 5:1 copies for 200 uA each.

The start-up compares a copy of the core current with a 0.3 uA pull-up. With no current in the core the pull-up wins, `start` rises and XMs1 pulls the mirror gate down, and once the core runs `start` falls to a few mV. An earlier version sensed a gate voltage instead, and at ss_cold the operating point fell into the zero-current state and the core sat at a fraction of its current for about 2 us after the ramp.

The driver's reference is an OTA that forces V = 0.15 V across R, with R a string of 21 units of the driver's own drain feed (rppd 10 x 1.27 um), and the pass device's current is mirrored 1:2 to 360 uA. V is taken half from vdd and half from an sg13_hv diode, because a share of vdd alone carries the supply's 7% into the drop while the diode runs the other way with process. One long rppd of the same width drifted 4% against the short feed over the corners, since the contact heads take a larger share of the short one, which is why R is made of units.

## Class-AB cap

The core holds the cells' gm, not their current, so at the hot corners it runs the cells deep into class A: 5.7 mA a side at ff_hot and 5.8 mA at ff, 105 C, 1.4 V against 3.78 mA at tt, where the gain curve shows no expansion and P1dB fell to 14.65 dBm. Each cell's reference is therefore capped, after the split, so that the core's own branches (vpd, vd, the start-up sense and both amplifier tails) keep their currents and the cascode-gate level does not move.

The cap comes from a reference of MOS devices alone (pa_bias_cap), because ss_hot and ss_hot_bcs differ only in the resistors, and a cap made from any poly resistor moves with them as the core does. An sg13_hv pair at 1:8 in weak inversion puts Ut ln 8 across the sg13_lv device XMt, which runs in triode with its gate on the strongly inverted diode XMq. The current then scales with the specific current of sg13_lv and no resistor enters. It is 5.2 uA at 105 C within 2% over ss, ff, both resistor corners and both supplies, and it falls with temperature as mobility does (6.6 uA at 27 C, 10 uA at -40 C). So the cap is set where it must bite, at 105 C, and it stays clear of the core at 27 C and below. A start-up like the core's senses an eighth of its current against a 0.3 uA pull-up.

The comparison runs at a fifth of a cell's reference. XMa copies the core's branch current and XMk sinks 5.8 times the cap reference, 30 uA at 105 C. What the core gives beyond that flows into the sg13_hv diode XMx, and each output XMe1 to XMe4 takes about five times that excess from its cell's reference, which leaves 170 to 176 uA at 105 C (vcas_loop bench at ss_hot, ff_hot, ss_hot_bcs and ff_hot_low). When the core is under the cap the excess node sits near 0.1 V, where the sg13_hv devices pass nothing, so the tt current is exactly the core's. The low-level boost copies the capped current through XMb, XMy and XMd, so states 1 and 2 are capped too.

The cells draw more current per microamp of reference at ff than at ss (23.6 against 21.6 at 105 C), which the reference does not follow. The cap is therefore set between the state-1 gain at ss_hot (14 dB or more, which needs about 3.85 mA in state 1) and 1.1 times tt at the fast hot corners (doc/design_notes.md, the cap's level).

## Cascode-gate level

vcas must be high at the slow corners, where the replica needs headroom and the cells' knee needs a high gate, and low at the fast corners, where the sg13_lv midpoints rise toward it (Design notes, the states stress and the band). It must not follow vddh, which may sit anywhere from 2.85 to 3.15 V at any corner. So the level is made from two nodes that follow the process and the temperature but neither supply. The first is vpd, an sg13_hv diode (XMdp) biased from the core over a short piece of the core's resistor (XRp), which carries the process spread. The second is vx, two sg13_hv pMOS diodes in series, each with its bulk on its own source, fed by a copy of the core current through a mirror on vddh. vx falls by 0.08 to 0.13 V from -40 to 105 C and moves less with process than vpd, so subtracting it gives the level its rise with temperature (the cells' knee rises with temperature) while keeping the slow-to-fast spread.

The amplifier is an OTA on vddh with an sg13_lv input pair under sg13_hv cascodes, whose gates sit at 0.7 vddh. It compares vpd with a tap of a divider between vcas_ref, vss and vx, and it drives the gate line of the followers. The loop sets

    vcas_ref = 2.50 vpd - 0.455 vx

with high_n at 0 V, where XR2 sets the gain on vpd and XR3 the term in vx. The replica follower in pa_bias is a quarter of a cell's follower at a quarter of its current, so each enabled cell's vcas equals vcas_ref. With the cascode gates at vdd the pair went into triode at the slow corners and the level came out 0.2 V low. The OTA's 1 pF, the step capacitor and the cells' 5.6 pF each on the gate line set the dominant pole.

The sink that copies the core current is an sg13_lv device of the core's length (0.13 um) on ngate. Its drain is held by a second sg13_lv device with its gate on vpd, so that it sits near the core diode's own Vds whatever vddh is, and an sg13_hv cascode above it takes the rest of the voltage. The branch and the mirror draw about 40 uA from vddh at tt.

Before this change the loop took its offset from vddh (vcas_ref = 2.22 vpd - 0.24 vddh). The locked corners pair ss with 2.85 V and ff with 3.15 V, so that term added 71 mV to the slow-to-fast spread at those corners, but at ss, 105 C, 1.4 V with vddh at 3.15 V the level fell from 1.702 to 1.644 V and P1dB from 16.14 to 15.91 dBm. The diodes of vx now give the temperature slope that XRp gave when it was 2.5 times the core's resistor, so XRp is 4.5 um long instead of 30 um.

## Setting the high level

States 1 and 2 run at the low level, so the high level only has to suit states 3 and 4. At each corner it must stay inside a window. The knee sets its floor where the cells compress with their drains still far from ground because the cascode gate is low, which is the fast and cold case. The sg13_lv midpoints in states 3 and 4 set its ceiling, which binds at ff_hot and, with vdd at 1.6 V, at ss_cold. We measured the window with a source in series with the loop's sense input in a copy of the project that was not committed, and with two earlier settings of the divider (compress and states benches, schematic of pa_bias, extracted pa_cell):

| Corner | Level (V) | Figure |
|---|---|---|
| ff_cold_wcs | 1.26, 1.34, 1.40 | P1dB 15.84 (second cut), 17.29, 18.06 dBm |
| ss_hot | 1.644 (vddh 3.15 V, third cut), 1.702, 1.72 | P1dB 15.91, 16.14, 16.18 dBm |
| ff_hot | 1.510, 1.492 | sg13_lv 1.254, 1.235 V in state 4 of the states run |
| ss_cold_high | 1.622 | sg13_lv 1.266 V in state 4 of the states run |
| ff_hot, references at 0.72 times their width (about 4.1 mA a side) | 1.49 | P1dB 17.17 dBm |

Above about 1.70 V the level no longer moves P1dB at ss_hot, because the drains are still 0.54 V from ground at P1dB there and the compression does not come from the cells' knee. At ss_hot with vddh at 2.85 V the OTA cannot lift the line much further anyway: its output then sits 0.17 V under vddh, and a level of about 1.72 V leaves almost no loop gain. At ff_hot the row on the states run's sg13_lv needs the level at or under about 1.50 V, and at ss_cold with vdd at 1.6 V under about 1.60 V. The last row stood in for the cap on the cells' idle current at 105 C before it was built: with it, ff_hot keeps its P1dB at the lower level.

The divider of the previous revision (XR2 65.7 um, 2.64 vpd - 0.455 vx) and XRp gave the levels and figures below, with the class-AB cap and the interstage's series caps in. The locked corners are from the clean-clone CI run at cab2546, the crossings from the crossing run of the same circuits (Crossing runs), all with the schematics of pa_bias, pa_select and pa_driver and the extracted pa_cell. The figures before the change are those of the clean-clone CI run at cfcde13 at the locked corners and those of the second cut at the crossings, except ss_hot_vddh_high, which the fourth design review ran on the third cut. The levels before at the crossings are from operating points of the previous pa_bias.

| Corner | vddh (V) | Level before (V) | Level now (V) | P1dB before (dBm) | P1dB now (dBm) | Drain minimum at P1dB (V) | sg13_lv, compress (V) | sg13_lv, states 3 and 4 (V) | sg13_lv, states 1 and 2 (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 1.528 | 1.528 | 17.37 | 17.44 | 0.48 | 1.095 | 1.180 | 1.099 |
| ss_hot | 2.85 | 1.702 | 1.684 | 16.14 | 16.26 | 0.53 | 1.125 | 1.197 | 1.197 |
| ss_cold | 2.85 | 1.567 | 1.581 | 17.37 | 17.56 | 0.37 | 1.027 | 1.162 | 1.048 |
| ff_hot | 3.15 | 1.509 | 1.488 | 16.28 | 17.40 | 0.58 | 1.151 | 1.206 | 1.170 |
| ff_cold | 3.15 | 1.330 | 1.370 | 16.97 | 17.65 | 0.53 | 1.087 | 1.162 | 1.088 |
| ss_hot_vddh_high | 3.15 | 1.644 | 1.687 | 15.91 | 16.27 | 0.53 | 1.129 | 1.197 | 1.198 |
| ff_cold_vddh_low | 3.05 |  | 1.370 |  | 17.65 | 0.53 | 1.087 | 1.171 | 1.088 |
| ff_cold_wcs | 3.15 | 1.259 | 1.323 | 15.84 | 17.13 | 0.59 | 0.998 | 1.048 | 0.970 |
| ss_cold_high | 3.05 | 1.538 | 1.588 | 17.94 | 18.53 | 0.43 | 1.110 | 1.220 | 1.092 |
| ff_hot_low | 2.85 | 1.56 | 1.480 | 14.65 | 16.04 | 0.54 | 1.074 | 1.141 | 1.121 |
| ss_hot_bcs | 2.85 | 1.745 | 1.732 | 15.50 | 16.52 | 0.51 | 1.192 | 1.288 | 1.271 |

P1dB reaches the plan's 16.5 dBm at tt, ss_cold, ff_hot, ff_cold and at every crossing but ss_hot_vddh_high and ff_hot_low, and 16 dBm everywhere. ss_hot (16.26 dBm) is not set by the level, and ss_hot_vddh_high and ff_hot_low follow it within 0.3 dB. The cap took ff_hot from 16.15 to 17.40 dBm and ff_hot_low from 14.88 to 16.04 dBm at the same level. The sg13_lv midpoints stay at or under 1.25 V in compress and in states 3 and 4 at every corner and crossing except ss_hot_bcs (1.288 V), where the OTA sits at its ceiling (Design notes, cascode-gate level without vddh).

From vddh = 2.85 to 3.15 V the level moves by 4 mV at ss_hot, where the OTA's output sits 0.18 V under vddh, and by at most 1 mV at ss_cold, ff_hot and ff_cold. From vdd = 1.4 to 1.6 V at tt it moves by 8 mV (19 mV before). Over the five locked corners the loop keeps at least 84 degrees of phase margin, vcas_ref settles within 1080 ns of the ramp (ss_cold), the replica's mirror keeps at least 0.88 V of Vds, and the quiescent power at tt is 95.6 mW, of which vddh takes 3.39 mW (vcas_loop and quiescent benches, CI run at cab2546).

With the drawn cell simulated as drawn (Design notes, the drawn cell's fingers) the cells compress far later, so the window's ceiling is now the open switch of four saturated cells at the band drive rather than P1dB at ss_hot, and XR2 went from 65.7 to 77.45 um. The clean-clone CI run at 8bf1ad0 gives these levels (states bench, operating points of states 4 and 1) and P1dB with all cells on (compress bench):

| Corner | vddh (V) | High level (V) | Low level (V) | Step (mV) | vddh / 10 (mV) | P1dB (dBm) | Drain minimum at P1dB (V) |
|---|---|---|---|---|---|---|---|
| tt | 3.00 | 1.412 | 1.113 | 299 | 300 | 19.73 | 0.25 |
| ss_hot | 2.85 | 1.563 | 1.281 | 282 | 285 | 18.43 | 0.34 |
| ss_cold | 2.85 | 1.460 | 1.176 | 284 | 285 | 19.48 | 0.21 |
| ff_hot | 3.15 | 1.376 | 1.062 | 313 | 315 | 19.88 | 0.32 |
| ff_cold | 3.15 | 1.262 | 0.948 | 314 | 315 | 20.58 | 0.20 |

## Level by state

The level above is the high one, used with three or four cells on. With one or two on (and none) the cells run at a low level, vddh / 10 (0.28 to 0.31 V) under it. A lone cell is far past its own P1dB at the states drive, and the low level sets its knee: with the drawn cell, a level only 0.2 V under the high one let its drains swing to 4 V and its open switch past 3.3 V (Design notes, the drawn cell's fingers). pa_select decides the level from the enables and the cells' sensed switches and drives high_n and high_p.

Both levels come from the same loop. XR4, 10 times XR1, runs from the divider tap to high_n, so with high_n at vddh the loop's target falls by vddh / 10. The loop takes about 100 ns, so the gate line itself is stepped by high_p through XCstep (3.5 pF), which against the line's 34 pF (four cells' bypass and followers, the replicas, the OTA and XCstep itself) also gives vddh / 10. The two steps track each other over vddh and the capacitor corner, and the loop only trims what is left. We kept the step in proportion to vddh for that reason, when the high level stopped following vddh. A fixed step would differ from the capacitor's by up to 10 mV at the ends of the vddh range before any capacitor or process spread is counted, and vx, the only node here that holds with the supplies, spans 14% over the corners and crossings. So the low level moves by vddh / 10 (30 mV over the whole vddh range) and the high one does not.

With the previous step of vddh / 15, in a run of the states sequence without RF (a copy of the states deck with the drive off, not committed, not repeated for vddh / 10), the loop's step was 185 to 209 mV over the five corners and the line's own step 175 to 211 mV, and cell 1's vcas came within 12 mV of the level of its new state 5 ns after each step. At ss_hot with vddh at 3.15 V the two steps were 209 and 195 mV and vcas came to 20 mV under the new level for about 10 ns after a step up, as it did with the previous level. Each cell's follower pulls vcas up with the line at once. On a step down pa_select's drop pulse turns on a sink in every cell for about a nanosecond, so that vcas follows the line down within 2 ns.

pa_select counts a cell as on while its enable is up and its switch gate is sensed low (the cell's `open` output), and it selects the high level with at least three on. So on a step up the level rises only once the joining cell's switch has opened. On a step down it falls with the leaving enable, and the leaving cell holds its own switch open about 4 ns longer (XRx and XCx in pa_cell), so that the other cells reach the low level first. Its bias goes only after its switch gate is sensed high, which is the third input of its enable NOR.

At the low level each cell's midpoint sits about 0.16 V lower, and the common source, at L = 0.13 um, loses 15 to 19% of its current over the corners. pa_bias therefore adds about 20% to each reference while high_p is low, from a mirror of its own (XMbn, XMbp) with a switch in each branch's drain. The first version switched branches that hung on pgate, and each step kicked the core, moved vpd by 18 mV and the level by 40 mV for some 100 ns.

## Benches

benches/vcas_loop.sp loads pa_bias with four enabled pa_cell instances (their drains at vdd) and with the driver's diode and one side. Each loop is opened on a copy of its amplifier that is biased from the closed one, with a large L and C at the sense input. It prints the phase margin of both loops (project rows vcas_loop_stability and driver_reference_stability, at least 45 degrees), vcas_ref, the references and their Vds, and the time from the end of a 1 us supply ramp until vcas_ref is within 2% of its final value (project row vcas_startup). The whole-amplifier start-up of the core is the locked startup row (benches/startup.sp).

## Results

From the clean-clone CI run at commit cab2546 (benches vcas_loop, quiescent and startup, schematic of pa_bias with the cells' and driver's loads, extracted pa_cell). The cells' gm per side spans 0.83 (ss_cold) to 1.06 (ff_cold) times its tt value, and the driver's drop stays within 7.0% of tt. The cap holds the cell reference at ss_hot and ff_hot and leaves it to the core at tt and the cold corners.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| vcas_ref, high level (V) | 1.528 | 1.684 | 1.581 | 1.488 | 1.370 |
| vpd (V) | 0.862 | 0.918 | 0.900 | 0.829 | 0.799 |
| Cell reference (uA) | 191 | 172 | 134 | 173 | 201 |
| Cell's idle current per side, state 4 (mA) | 3.78 | 3.69 | 2.40 | 4.08 | 3.68 |
| Cell's idle current per side, state 1 (mA) | 3.82 | 3.78 | 2.39 | 4.28 | 3.71 |
| Driver reference (uA) | 348 | 309 | 312 | 390 | 383 |
| Smallest reference Vds (V) | 0.46 | 0.30 | 0.32 | 0.60 | 0.64 |
| Cell gm per side (mS) | 58.3 | 53.1 | 48.6 | 55.4 | 61.8 |
| Driver DC drop (V) | 0.593 | 0.569 | 0.551 | 0.627 | 0.599 |
| vcas loop gain at 1 kHz (dB) | 43.3 | 20.9 | 40.8 | 43.0 | 46.8 |
| vcas loop phase margin (deg) | 86 | 92 | 85 | 86 | 84 |
| Driver loop phase margin (deg) | 89 | 90 | 88 | 89 | 88 |
| vcas_ref settling after the ramp (ns) | 517 | 819 | 1082 | 232 | 254 |
| Core start-up, whole amplifier (ns) | 192 | 332 | 519 | 15 | 60 |
| Cap reference start-up, whole amplifier (ns) | 164 | 205 | 0 | 143 | 89 |
| Generator's own vddh current (uA) | 221 | 221 | 152 | 326 | 225 |
