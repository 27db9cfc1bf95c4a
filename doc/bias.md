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

vcas must be high at the slow corners, where the replica needs headroom and the cells' knee needs a high gate (1.70 V or more at ss_hot for P1dB), and low at the fast corners, where the sg13_lv midpoints rise toward it (Design notes, the states stress and the band). It must not follow vddh, which may sit anywhere from 2.85 to 3.15 V at any corner. So the level is made from two nodes that follow the process and the temperature but neither supply. The first is vpd, an sg13_hv diode (XMdp) biased from the core over a short piece of the core's resistor (XRp), which carries the process spread. The second is vx, two sg13_hv pMOS diodes in series, each with its bulk on its own source, fed by a copy of the core current through a mirror on vddh. vx falls by about 0.2 V from -40 to 105 C and moves less with process than vpd, so subtracting it gives the level its rise with temperature (the cells' knee rises with temperature) while keeping the slow-to-fast spread.

The amplifier is an OTA on vddh with an sg13_lv input pair under sg13_hv cascodes, whose gates sit at 0.7 vddh. It compares vpd with a tap of a divider between vcas_ref, vss and vx, and it drives the gate line of the followers. The loop sets

    vcas_ref = 2.93 vpd - 0.65 vx

with high_n at 0 V, where XR2 sets the gain on vpd and XR3 the term in vx. The replica follower in pa_bias is a quarter of a cell's follower at a quarter of its current, so each enabled cell's vcas equals vcas_ref. With the cascode gates at vdd the pair went into triode at the slow corners and the level came out 0.2 V low. The OTA's 1 pF, the step capacitor and the cells' 5.6 pF each on the gate line set the dominant pole.

The sink that copies the core current is an sg13_lv device of the core's length (0.13 um) on ngate. Its drain is held by a second sg13_lv device with its gate on vpd, so that it sits near the core diode's own Vds whatever vddh is, and an sg13_hv cascode above it takes the rest of the voltage. The branch and the mirror draw about 40 uA from vddh at tt.

Before this change the loop took its offset from vddh (vcas_ref = 2.22 vpd - 0.24 vddh). The locked corners pair ss with 2.85 V and ff with 3.15 V, so that term added 71 mV to the slow-to-fast spread at those corners, but at ss, 105 C, 1.4 V with vddh at 3.15 V the level fell from 1.702 to 1.644 V and P1dB from 16.14 to 15.91 dBm. The diodes of vx now give the temperature slope that XRp gave when it was 2.5 times the core's resistor, so XRp is a quarter of its old length.

The level from `signoff sim signoff/bamco.toml vcas_loop` (pa_bias schematic, four extracted pa_cells), and at the crossings from `signoff sim crossings/crossings.toml vcas_loop`:

| Corner | vddh (V) | vcas_ref before (V) | vcas_ref now (V) |
|---|---|---|---|
| tt | 3.0 | 1.528 | 1.521 |
| ss_hot | 2.85 | 1.702 | 1.700 |
| ss_hot_vddh_high | 3.15 | 1.644 | 1.704 |
| ss_cold | 2.85 | 1.567 | 1.554 |
| ff_hot | 3.15 | 1.509 | 1.503 |
| ff_cold | 3.15 | 1.330 | 1.345 |
| ff_cold_vddh_low | 3.05 | | 1.345 |
| ff_cold_wcs | 3.15 | 1.259 | 1.294 |

From vddh = 2.85 to 3.15 V the level moves by 4 mV at ss_hot, where the OTA's output sits 0.17 V under vddh, and by at most 2 mV at the other corners. From vdd = 1.4 to 1.6 V at tt it moves by 8 mV (19 mV before). At ss_hot_bcs the loop wants more than the OTA can give at vddh = 2.85 V, and the OTA sits at its top with no loop gain left. It did so before the change as well.

## Level by state

The level above is the high one, used with three or four cells on. With one or two on (and none) the cells run at a low level, vddh / 15 (0.19 to 0.21 V) under it, because a lone cell far past its own P1dB charges its sg13_lv midpoint to within 0.1 to 0.3 V of vcas. pa_select decides the level from the enables and the cells' sensed switches and drives high_n and high_p.

Both levels come from the same loop. XR4, 15 times XR1, runs from the divider tap to high_n, so with high_n at vddh the loop's target falls by vddh / 15. The loop takes about 100 ns, so the gate line itself is stepped by high_p through XCstep (2.35 pF), which against the line's 33 pF (four cells' bypass and followers, the replicas, the OTA and XCstep itself) also gives vddh / 15. The two steps track each other over vddh and the capacitor corner, and the loop only trims what is left. We kept the step in proportion to vddh for that reason. A step that held with vddh would differ from the capacitor's by up to 10 mV at the ends of the vddh range before any capacitor or process spread, while the high level, which sets the knee, holds exactly. So the low level moves by vddh / 15 (20 mV over the whole vddh range) and the high one does not. Each cell's follower pulls vcas up with the line at once. On a step down pa_select's drop pulse turns on a sink in every cell for about a nanosecond, so that vcas follows the line down within 2 ns.

pa_select counts a cell as on while its enable is up and its switch gate is sensed low (the cell's `open` output), and it selects the high level with at least three on. So on a step up the level rises only once the joining cell's switch has opened. On a step down it falls with the leaving enable, and the leaving cell holds its own switch open about 4 ns longer (XRx and XCx in pa_cell), so that the other cells reach the low level first. Its bias goes only after its switch gate is sensed high, which is the third input of its enable NOR.

At the low level each cell's midpoint sits about 0.16 V lower, and the common source, at L = 0.13 um, loses 15 to 19% of its current over the corners. pa_bias therefore adds about 20% to each reference while high_p is low, from a mirror of its own (XMbn, XMbp) with a switch in each branch's drain. The first version switched branches that hung on pgate, and each step kicked the core, moved vpd by 18 mV and the level by 40 mV for some 100 ns.

## Benches

benches/vcas_loop.sp loads pa_bias with four enabled pa_cell instances (their drains at vdd) and with the driver's diode and one side. Each loop is opened on a copy of its amplifier that is biased from the closed one, with a large L and C at the sense input. It prints the phase margin of both loops (project rows vcas_loop_stability and driver_reference_stability, at least 45 degrees), vcas_ref, the references and their Vds, and the time from the end of a 1 us supply ramp until vcas_ref is within 2% of its final value (project row vcas_startup). The whole-amplifier start-up of the core is the locked startup row (benches/startup.sp).

## Results

From the clean-clone CI run at commit 94a5eea (benches vcas_loop and startup, schematic of pa_bias with the cells' and driver's loads). The cells' gm per side spans 0.83 (ss_cold) to 1.20 (ff_hot) times its tt value, just outside the plan's 0.85 at ss_cold, and the driver's drop stays within 7.1% of tt.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| vcas_ref (V) | 1.528 | 1.702 | 1.566 | 1.509 | 1.330 |
| Cell reference (uA) | 191 | 183 | 134 | 261 | 201 |
| Driver reference (uA) | 348 | 309 | 312 | 390 | 383 |
| Smallest reference Vds (V) | 0.46 | 0.30 | 0.32 | 0.60 | 0.64 |
| Cell gm per side (mS) | 58.3 | 55.7 | 48.2 | 70.1 | 60.4 |
| Driver DC drop (V) | 0.593 | 0.569 | 0.551 | 0.627 | 0.599 |
| vcas loop gain at 1 kHz (dB) | 46.6 | 43.3 | 47.2 | 43.7 | 48.8 |
| vcas loop phase margin (deg) | 86 | 87 | 86 | 87 | 85 |
| Driver loop phase margin (deg) | 89 | 90 | 88 | 89 | 88 |
| vcas_ref settling after the ramp (ns) | 394 | 637 | 925 | 112 | 158 |
| Core start-up, whole amplifier (ns) | 185 | 312 | 523 | 2 | 64 |
| Generator's own vddh current (uA) | 200 | 199 | 139 | 290 | 201 |
