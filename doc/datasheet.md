# BAMCO datasheet

BAMCO is a 2.2 GHz segmented class-AB power amplifier on IHP SG13G2. An always-on driver feeds four switchable pseudodifferential cascode cells, and a series transformer combiner adds their outputs into 50 ohm. Output power steps with the number of cells that are on (the state, 1 to 4), and the primary of every off cell is shorted so that the combiner keeps its efficiency in back-off.

Unless a line says otherwise, every figure comes from the clean-clone run of `bash .ci/run` at commit 8bf1ad0 (`signoff run signoff/bamco.toml`, the locked corners). Transistor figures simulate the drawn pa_cell from Magic's extraction inside the whole amplifier, with each set of equal parallel fingers written as one instance with m and the finger's own geometry (bamco/extraction.py), which tests/test_extraction_netlist.py holds to the unmerged extraction. The other blocks are simulated from their schematics. Model figures come from the model (doc/model.md), fitted at each corner by the model bench of the same run, or, where a line says so, from `make records` at tt, a run of the same model bench outside CI. Figures that miss the specification are marked, and signoff/pending lists them with their reasons.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| rf_inp, rf_inn | in | 100 ohm differential source | RF input, AC-coupled inside |
| rf_out | out | 50 ohm | Board side of the output bond wire |
| en1 .. en4 | in | 0 / vdd | Cell enables, high is on; state N has en1 to enN high |
| vdd | supply | 1.4 to 1.6 V | Bias, driver, enable logic |
| vddpa | supply | equal to vdd | Centre taps of the primaries (cell drain supply) |
| vddh | supply | 2.85 to 3.15 V, at least vdd + 1.45 V | Switch gates, the cascode-gate loop and the cells' vcas followers |
| vss | ground | 0 V | |

## Operating conditions

| Condition | Range |
|---|---|
| vdd, vddpa | 1.4 to 1.6 V, equal |
| vddh | 2.85 to 3.15 V, at least vdd + 1.45 V |
| Temperature | -40 to 105 C |
| Frequency | 2.2 GHz, band edges 1.8 and 2.5 GHz |
| Source and load | 100 ohm differential, 50 ohm |
| Available input power up to which the sg13_lv 1.3 V and sg13_hv 3.3 V limits are shown | +10 dBm (states and band benches, every locked corner and crossing) |

vddh must be up before RF and before any enable. With vddh arriving 1 us after the other supplies, the enables and the RF, the node between the cap reference's start-up sense device and its cascode floats and was kicked to 5.36 V as the reference started, across an sg13_lv device, with 4.22 V across its sg13_hv cascode (doc/crossings.md, listed in signoff/pending). The bias reference starts on its own from a supply ramp (start-up time below).

The locked corners are:

| Corner | Process | vdd (V) | vddh (V) | Temperature (C) | Passives |
|---|---|---|---|---|---|
| tt | tt | 1.5 | 3.0 | 27 | typical |
| ss_hot | ss | 1.4 | 2.85 | 105 | wcs |
| ss_cold | ss | 1.4 | 2.85 | -40 | wcs |
| ff_hot | ff | 1.6 | 3.15 | 105 | bcs |
| ff_cold | ff | 1.6 | 3.15 | -40 | bcs |

## Per state at the typical corner

The transistor benches measure P1dB with all cells on (compress) and with one (backoff), and the band with all on. States 1 and 2 run at the low cascode-gate level. The model's drive of -5 dBm is 4 dB under the all-on input P1dB at tt. In back-off, one cell at its own P1dB runs at 2.5 times the drain efficiency of four cells at the same output.

| Figure | Source | State 1 | State 2 | State 3 | State 4 |
|---|---|---|---|---|---|
| Small-signal gain at 2.2 GHz (dB) | transistors, smallsig | 17.27 | 19.51 | 21.04 | 21.20 |
| Output P1dB (dBm) | transistors, backoff and compress | 7.55 |  |  | 19.73 |
| Drain efficiency at P1dB (%) | transistors, backoff and compress | 25.2 |  |  | 40.5 |
| Drain efficiency in back-off, at the one-cell P1dB output (%) | transistors, backoff | 25.2 |  |  | 10.0 |
| Output at -5 dBm (dBm) | transistors, model bench | 8.47 | 12.82 | 17.27 | 18.64 |
| Output at -5 dBm (dBm) | model, model bench | 8.30 | 12.60 | 17.22 | 18.37 |
| Output at +10 dBm (dBm) | transistors, states, settled | 8.88 | 13.68 | 18.44 | 20.19 |
| Output at +10 dBm, 1.8 / 2.2 / 2.5 GHz (dBm) | transistors, band |  |  |  | 19.77 / 20.33 / 19.88 |
| Band deviation (dB) | transistors, band |  |  |  | 0.56 |
| Output noise (dBm/Hz) | transistors, .noise in the model bench | -150.9 | -149.1 | -147.8 | -147.7 |
| Small-signal gain at 2.2 GHz (dB) | model, make records | 17.87 | 19.88 | 21.34 | 21.49 |
| Output P1dB (dBm) | model, make records | 6.17 | 11.50 | 17.88 | 19.90 |
| Drain efficiency at P1dB (%) | model, make records | 22.3 | 27.7 | 40.1 | 43.3 |
| Output at +6 dBm, 1.8 / 2.2 / 2.5 GHz (dBm) | model, make records | 8.27 / 8.69 / 8.39 | 12.99 / 13.54 / 13.22 | 17.95 / 18.38 / 18.00 | 20.13 / 20.23 / 19.86 |
| Band deviation at +6 dBm (dB) | model, make records | 0.42 | 0.56 | 0.43 | 0.37 |

The model's rows come from `make records` at tt on the circuits of 8bf1ad0 (doc/model_records.md), whose band runs at +6 dBm, not at the +10 dBm of the band bench. In state 4 the model's P1dB is 0.17 dB over the transistors' and its band deviation 0.19 dB under.

## All cells on, every corner

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Output P1dB (dBm) | 19.73 | 18.43 | 19.48 | 19.88 | 20.58 | at least 16 |
| Input at P1dB, available (dBm) | -1.02 | 0.69 | -0.85 | 1.03 | -1.96 |  |
| Small-signal gain (dB) | 21.48 | 18.43 | 19.87 | 19.66 | 23.27 |  |
| Gain expansion before compression (dB) | 2.39 | 1.73 | 3.48 | 2.23 | 2.82 |  |
| Drain efficiency at P1dB (%) | 40.5 | 36.1 | 41.7 | 39.2 | 43.0 | at least 20 |
| Drain minimum at P1dB (V) | 0.25 | 0.34 | 0.21 | 0.32 | 0.20 |  |
| AM-PM at P1dB, from the lowest level, 14 dB under the predicted input P1dB (deg) | 6.60 | 4.54 | 5.31 | 5.56 | 9.27, missed (stretch) | at most 8 (stretch) |
| Output drift of the top level, 10-19 to 31-40 ns (dB) | 0.016 | 0.026 | 0.018 | 0.018 | 0.012 | within 0.1 (plan) |
| Largest sg13_lv drain-source, compress run (V) | 0.84 | 0.91 | 0.81 | 0.95 | 0.82 | at most 1.3 |
| Largest sg13_hv drain-source, compress run (V) | 3.01 | 2.86 | 2.86 | 3.16 | 3.16 | at most 3.3 |

AM-PM is the phase of the output against the source at the input P1dB, taken from that of the lowest drive level, which sits 14 dB under the input that the small-signal gain predicts for compression (-17.0 dBm at tt, 16 dB under the input P1dB there). It is missed (stretch) at ff_cold, 9.27 deg against 8. The stretch goal of 19 dBm P1dB at tt is met, and the plan's design point of 16.5 dBm at every corner.

![Compression at tt, transistors](plots/compression_tt.png)

## Band

Saturated output at one fixed drive of +10 dBm available, about 11 dB past the input P1dB of tt, with all cells on (bench band). Each frequency runs 40 ns with a step limit of 1/128 of its period and is read over its last 10 ns.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Output at 1.8 GHz (dBm) | 19.77 | 18.74 | 19.40 | 19.87 | 20.39 |  |
| Output at 2.2 GHz (dBm) | 20.33 | 19.24 | 19.89 | 20.54 | 21.04 |  |
| Output at 2.5 GHz (dBm) | 19.88 | 18.42 | 19.33 | 20.01 | 20.61 |  |
| Larger deviation from 2.2 GHz (dB) | 0.56 | 0.83 | 0.55 | 0.66 | 0.65 | at most 1 |
| Largest sg13_lv drain-source, band runs (V) | 0.85 | 0.92 | 0.82 | 0.95 | 0.82 | at most 1.3 (project row) |
| Largest sg13_hv drain-source, band runs (V) | 3.01 | 2.86 | 2.86 | 3.16 | 3.16 | at most 3.3 (project row) |

The band is closest to its limit at ss_hot (0.83 dB), where 2.5 GHz is the low edge, and at ss_hot_bcs among the crossings (0.94 dB, doc/crossings.md), where 1.8 GHz is. The model's band at tt, at +6 dBm, is in the per-state table above.

## States, every corner

Small-signal gain |S21| at 2.2 GHz from the 100 ohm differential source into 50 ohm (bench smallsig). Rollett K and |delta| are taken over 0.1 to 10 GHz and all four states. The state outputs come from one run that steps 1, 2, 3, 4, 3, 2, 1 at +10 dBm (bench states), each read over the last 16 periods (7.3 ns) of its 30 ns dwell. The bench refuses a dwell whose output, as a two-period envelope, is not within 0.5 dB of that reading when the window opens, and the outputs per state below are those of each state's first dwell, on the way up. The step time runs from the enable edge until the envelope stays within 0.5 dB of the reading. The run steps between adjacent states only; a jump across two or more states, which the enable pins allow, is slower and is not run. States 1 and 2 run at the low cascode-gate level and states 3 and 4 at the high one.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Gain, state 1 (dB) | 17.27 | 13.54 | 14.80 | 16.09 | 19.53 | at least 13 |
| Gain, state 2 (dB) | 19.51 | 16.34 | 17.47 | 18.09 | 21.48 | at least 13 |
| Gain, state 3 (dB) | 21.04 | 17.90 | 19.34 | 19.29 | 22.90 | at least 13 |
| Gain, state 4 (dB) | 21.20 | 18.15 | 19.59 | 19.38 | 23.00 | at least 13 |
| S11, state 1 (dB) | -15.4 | -15.1 | -16.2 | -12.6 | -12.5 |  |
| S11, state 4 (dB) | -15.2 | -14.6 | -15.6 | -12.3 | -12.4 |  |
| Rollett K, lowest | 45.48 | 45.60 | 33.28 | 63.28 | 36.51 | above 1 |
| Rollett \|delta\|, highest | 0.9995 | 0.9994 | 0.9994 | 0.9996 | 0.9996 | below 1 |
| Output, state 1 (dBm) | 8.88 | 8.42 | 8.23 | 9.33 | 8.84 |  |
| Output, state 2 (dBm) | 13.68 | 13.38 | 12.98 | 14.18 | 12.44 |  |
| Output, state 3 (dBm) | 18.44 | 17.55 | 18.07 | 18.63 | 18.96 |  |
| Output, state 4 (dBm) | 20.19 | 19.12 | 19.74 | 20.38 | 20.87 |  |
| Smallest step over the run (dB) | 1.69 | 1.49 | 1.60 | 1.70 | 1.81 | at least 1 |
| Largest sg13_lv drain-source, states run (V) | 0.85 | 0.91 | 0.81 | 0.99 | 0.86 | at most 1.3 |
| Largest sg13_hv drain-source, states run (V) | 3.10 | 3.00 | 3.01 | 3.25 | 3.27 | at most 3.3 |
| Enable edge to output within 0.5 dB, slowest step up (ns) | 13.4 | 20.7 | 16.1 | 12.2 | 9.2 | at most 25 (project row) |
| Enable edge to output within 0.5 dB, slowest step down (ns) | 12.5 | 17.9 | 17.7 | 9.7 | 8.8 | at most 25 (project row) |
| Switch edges beyond the joining or leaving cell's own | 0 | 0 | 0 | 0 | 0 | none |
| vcas against vcas_ref when a switch opens, largest (mV) | 18 | 13 | 3 | 16 | 19 | at most 50 (project row) |
| Low cascode-gate level (V) | 1.113 | 1.281 | 1.176 | 1.062 | 0.948 |  |
| High cascode-gate level (V) | 1.412 | 1.563 | 1.460 | 1.376 | 1.262 |  |
| On cells' vcas against the level of the state, largest (mV) | 40 | 49 | 35 | 48 | 40 | at most 30 (plan) |
| Step down: the others at the low level, before the leaving switch closes, smallest lead (ns) | 7.6 | 4.4 | 12.1 | 4.8 | 4.0 | above 0 (plan) |
| Step down: leaving switch closed, before its bias goes, smallest lead (ns) | 6.9 | 11.2 | 9.3 | 5.8 | 4.4 | above 0 (plan) |

The slowest step is the one from state 2 to 3 at ss_hot, where the level also rises. On a step down the leaving switch closes after the enable's fall has passed an RC delay, so that the other cells' vcas reaches the low level first. Each on cell's vcas strays up to 49 mV from the level of its state in the dwells (ss_hot), over the plan's 30 mV, because the drains' 2f0 on vcas is no longer filtered by a gate resistance in each cascode finger.

![Small-signal gain per state at tt, transistors](plots/gain_tt.png)

![State steps at tt, transistors](plots/states_tt.png)

## Back-off

One cell is driven to its own P1dB, and four cells are then driven to the same output (bench backoff). The same bench runs one cell at -5 dBm, the model's drive, for the stress in state 1.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| One-segment P1dB (dBm) | 7.55 | 6.91 | 7.38 | 8.06 | 5.65 |  |
| One-segment efficiency there (%) | 25.2 | 19.8 | 23.7 | 25.8 | 20.6 |  |
| Four-segment efficiency at that output (%) | 10.0 | 9.5 | 12.2 | 9.7 | 7.2 |  |
| Ratio | 2.52 | 2.07 | 1.94 | 2.67 | 2.86 | at least 1.5 |
| Largest sg13_lv drain-source, one segment at its P1dB (V) | 0.73 | 0.68 | 0.70 | 0.95 | 0.82 | at most 1.3 (project row) |
| Largest sg13_hv drain-source, one segment at its P1dB (V) | 3.00 | 2.85 | 2.85 | 3.15 | 3.15 | at most 3.3 (project row) |
| Largest sg13_lv drain-source, state 1 at -5 dBm (V) | 0.73 | 0.68 | 0.70 | 0.95 | 0.82 | at most 1.3 (project row) |
| Largest sg13_hv drain-source, state 1 at -5 dBm (V) | 3.00 | 2.85 | 2.85 | 3.15 | 3.15 | at most 3.3 (project row) |

## Stress

The largest drain-source voltage of every device of each class at the worst corner. The margin is the limit less that figure. The figures at 3.15 to 3.16 V are vddh-rail logic holding the whole rail at the ff corners.

| Run | sg13_lv, worst (V) | Margin to 1.3 V | sg13_hv and the off switch, worst (V) | Margin to 3.3 V |
|---|---|---|---|---|
| Compression, all on | 0.95 (ff_hot) | +0.35 | 3.16 (ff_hot, the switch-gate driver's pMOS) | +0.14 |
| States run at +10 dBm | 0.99 (ff_hot) | +0.31 | 3.27 (ff_cold, pa_select's shifter) | +0.029 |
| Band runs at +10 dBm | 0.95 (ff_hot) | +0.35 | 3.16 (ff_hot, the switch-gate driver's pMOS) | +0.14 |
| One segment at its own P1dB | 0.95 (ff_hot) | +0.35 | 3.15 (ff_hot, the switch-gate driver's pMOS) | +0.15 |
| State 1 at -5 dBm | 0.95 (ff_hot) | +0.35 | 3.15 (ff_hot, the switch-gate driver's pMOS) | +0.15 |

## Supply, bias and start-up

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| vcas_ref (V) | 1.412 | 1.561 | 1.451 | 1.376 | 1.262 |  |
| Cell drain current per side, idle, state 4 (mA) | 3.47 | 3.41 | 2.19 | 3.78 | 3.38 | at most 3.82, 1.1 times tt (plan) |
| Cell drain current per side, idle, state 1 (mA) | 3.14 | 3.17 | 1.94 | 3.57 | 3.02 | at most 3.82 (plan) |
| Reference mirror Vds, smallest (V) | 1.05 | 0.95 | 0.88 | 1.26 | 1.16 | at least 0.15 (project row) |
| Driver DC drop (V) | 0.593 | 0.569 | 0.551 | 0.627 | 0.599 |  |
| Cell-gate swing at the driver's 1 dB compression, 2.2 GHz (V) | 0.448 | 0.359 | 0.445 | 0.452 | 0.539 | at least 0.45 (project row) |
| vcas loop phase margin (deg) | 86 | 87 | 85 | 86 | 84 | at least 45 (project row) |
| Driver reference loop phase margin (deg) | 89 | 90 | 88 | 89 | 88 | at least 45 (project row) |
| vcas_ref settling after a 1 us ramp (ns) | 476 | 785 | 1010 | 218 | 213 | at most 2000 (project row) |
| Bias references settling after a 1 us ramp, the later of the core and the cap (ns) | 173 | 313 | 493 | 138 | 47 | at most 2000 |
| Shorting-switch on resistance, off cell (ohm) | 5.68 | 9.28 | 5.98 | 5.95 | 3.56 | at most 10 (project row) |

Quiescent power with all segments on at tt, from a transient from the supply ramp (bench quiescent): 91.7 mW, of which vdd 46.9 mW, vddpa 41.6 mW and vddh 3.17 mW (limit 100 mW). Each cell idles at 3.47 mA per side there, and cell 1 alone, at the low level with the reference boost, at 3.14 mA. The high level is about 0.1 V lower than in the previous revision and the low level 0.3 V under it, and the cells' common source follows its midpoint's Vds, so the idle current fell from 3.78 mA at tt.

## Model against transistors

Output power per state at -5 dBm, from the model and from the whole amplifier (bench model). The row model_agreement holds the largest difference to 1 dB at every corner.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| State 4, model / transistors (dBm) | 18.37 / 18.64 | 15.45 / 15.59 | 18.16 / 18.66 | 16.91 / 17.08 | 19.58 / 19.97 |
| State 3, model / transistors (dBm) | 17.22 / 17.27 | 14.66 / 14.70 | 16.79 / 17.16 | 16.28 / 16.39 | 18.38 / 18.37 |
| State 2, model / transistors (dBm) | 12.60 / 12.82 | 11.52 / 11.91 | 12.26 / 12.28 | 12.45 / 12.74 | 11.45 / 11.75 |
| State 1, model / transistors (dBm) | 8.30 / 8.47 | 7.19 / 7.35 | 7.70 / 7.83 | 8.50 / 8.69 | 8.18 / 8.44 |
| Gate swing of state 4, model / transistors (V) | 0.676 / 0.691 | 0.554 / 0.566 | 0.708 / 0.751 | 0.584 / 0.600 | 0.753 / 0.796 |
| Largest difference (dB), limit 1 | 0.271 | 0.394 | 0.498 | 0.287 | 0.384 |
| Scaled loads against the Z-parameters (dB) | 0.131 | 0.153 | 0.144 | 0.123 | 0.118 |
| Cascode-gate level of the cell curve, state 1 / state 4 (V) | 1.117 / 1.417 | 1.286 / 1.570 | 1.179 / 1.463 | 1.067 / 1.384 | 0.950 / 1.267 |

## Noise floor

Output noise density at rf_out at 2.2 GHz into 50 ohm (dBm/Hz), from .noise of the whole amplifier with no RF (bench model). It is a small-signal estimate at the quiescent point, because ngspice has no periodic noise analysis, and it says nothing about the noise of a compressed amplifier. The driver's rppd feed resistor gives 4kTR of noise in the same run (model.rppd_noise_ratio 1.000), so the poly resistors are in the figure.

| State | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 1 | -150.9 | -153.5 | -154.8 | -150.5 | -149.6 |
| 2 | -149.1 | -151.2 | -152.6 | -148.9 | -148.0 |
| 3 | -147.8 | -149.9 | -150.9 | -147.9 | -146.8 |
| 4 | -147.7 | -149.7 | -150.7 | -147.9 | -146.8 |

## Matching

Ten fixed-seed mismatch samples at tt, driven at the input that gives 17.5 dBm on the small-signal gain (bench mismatch). Over the ten samples, the largest DC current split between the two halves of a cell ranges from 0.70 to 3.47 %, and the second harmonic at the output from -81.9 to -60.0 dBc. The specification sets no limit on either. Each group of equal fingers of the drawn cell is one instance with m, so it takes one mismatch draw.

## Schematic and drawn cell

The schematic of pa_cell writes each multi-finger device with ng, which the kit's sg13_hv cards give about 36 ohm of gate resistance that the drawn fingers do not have, so the whole amplifier on the schematic netlist is not the drawn design. It was last run whole at 94a5eea, before the level by state, and it is not run in this revision. The benches and every figure here use the extraction.

## Area

pa_cell as drawn by layout/pa_cell.py is 70,808 um2 (312.0 x 226.9 um), of which the MIM capacitors take about a quarter. The networks and the combiner are not drawn. `python3 -m bamco.area` estimates each coil as a square spiral of 10 um TopMetal2 lines at 2 um spacing, sized by the modified Wheeler expression of Mohan and others ("Simple Accurate Expressions for Planar Spiral Inductances", the modified Wheeler expression and its table I), with a 20 um keep-out ring. Each combiner secondary is a single turn stacked under its primary, so the primary sets the area. pa_bias and pa_driver are neither drawn nor estimated.

| Item | Count | Inductance (nH) | Turns | Area (um2) |
|---|---|---|---|---|
| pa_cell, drawn | 4 | | | 283,232 |
| input match coil | 1 | 5.25 | 3 | 116,740 |
| interstage coils | 5 | 8.10 | 3 | 1,035,802 |
| interstage MIM capacitors | 2 |  |  | 26,621 |
| combiner transformers | 4 | 4.31 | 2 | 927,707 |
| combiner MIM capacitors | 5 |  |  | 2,865 |
| total, before routing and pads | | | | 2,392,967 |

![pa_cell layout](plots/pa_cell_layout.png)

## Not met

These stand in signoff/pending with their reasons and recorded attempts (doc/design_notes.md).

| Item | Best figure | Limit |
|---|---|---|
| Cell-gate swing at the driver's 1 dB compression (project row), out of reach inside the quiescent budget | 0.359 V at ss_hot, 2.2 GHz (0.338 V at 2.5 GHz at tt, doc/driver_band.md) | at least 0.45 V |
| Small-signal gain in state 1 | 13.54 dB at ss_hot, 13.43 dB at ss_hot_vddh_high | at least 14 dB (plan; 13 dB, the specification's, is met) |
| On cells' vcas against the level of the state, in the dwells | 49 mV at ss_hot, 79 mV at ss_hot_bcs | at most 30 mV (plan) |
| Largest drain-source voltage with vddh arriving late, outside CI on the circuits of 6f3182e | 5.36 V on an sg13_lv device, 4.22 V on an sg13_hv device | at most 1.3 V and 3.3 V |
| CPU of one 40 ns whole-amplifier transient | about 60 s | at most 25 s (plan) |
| Whole CI run, user CPU | 168.2 core-minutes alone on the machine at 9be78bc (25.3 minutes of wall time, within the specification's 30) | at most 130 (plan) |
| Band with pa_cell's schematic netlist, outside CI at 94a5eea | 1.21 dB at ss_hot | at most 1 dB |
| AM-PM at P1dB, stretch goal, missed (stretch) | 9.27 deg at ff_cold | at most 8 deg |
