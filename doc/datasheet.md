# BAMCO datasheet

BAMCO is a 2.2 GHz segmented class-AB power amplifier on IHP SG13G2. An always-on driver feeds four switchable pseudodifferential cascode cells, and a series transformer combiner adds their outputs into 50 ohm. Output power steps with the number of cells that are on (the state, 1 to 4), and the primary of every off cell is shorted so that the combiner keeps its efficiency in back-off.

Unless a line says otherwise, every figure comes from the clean-clone run of `bash .ci/run` at commit 4a34587 (`signoff run signoff/bamco.toml`, the locked corners). Transistor figures simulate the drawn pa_cell from its extraction inside the whole amplifier, with the other blocks from their schematics. Model figures come from the model (doc/model.md), fitted at each corner by the model bench of the same run, or, where a line says so, from `make records` at tt, a run of the same model bench outside CI. Figures that miss the specification are marked, and signoff/pending lists them with their reasons.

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

vddh must be up before RF and before any enable. With vddh arriving 1 us after the other supplies, the enables and the RF, the node between the cap reference's start-up sense device and its cascode floats and was kicked to 5.36 V as the reference started, across an sg13_lv device (doc/crossings.md, Design notes, listed in signoff/pending). The bias reference starts on its own from a supply ramp (start-up time below).

The locked corners are:

| Corner | Process | vdd (V) | vddh (V) | Temperature (C) | Passives |
|---|---|---|---|---|---|
| tt | tt | 1.5 | 3.0 | 27 | typical |
| ss_hot | ss | 1.4 | 2.85 | 105 | wcs |
| ss_cold | ss | 1.4 | 2.85 | -40 | wcs |
| ff_hot | ff | 1.6 | 3.15 | 105 | bcs |
| ff_cold | ff | 1.6 | 3.15 | -40 | bcs |

## Per state at the typical corner

The transistor benches measure P1dB with all cells on (compress) and with one (backoff), and the band with all on. The model gives every state. Its P1dB is within 0.03 dB of the transistors with all cells on and 2.1 dB low with one, where the compression is soft and the 1 dB point moves far with a small change in the curve. States 1 and 2 run at the low cascode-gate level, whose lower knee shows in their model P1dB. The model's drive of -5 dBm is near the all-on input P1dB. In back-off, one cell at its own P1dB runs at 2.7 times the drain efficiency of four cells at the same output.

| Figure | Source | State 1 | State 2 | State 3 | State 4 |
|---|---|---|---|---|---|
| Small-signal gain at 2.2 GHz (dB) | transistors, smallsig | 17.95 | 21.37 | 22.94 | 23.89 |
| Small-signal gain at 2.2 GHz (dB) | model, records | 18.37 | 21.70 | 23.26 | 24.24 |
| Small-signal gain at 1.8 / 2.5 GHz (dB) | transistors, smallsig at cfcde13 | 5.9 / 14.4 | 11.8 / 18.8 | 15.0 / 20.7 | 16.9 / 21.5 |
| Small-signal gain at 1.8 / 2.5 GHz (dB) | model, records | 6.4 / 14.1 | 12.1 / 18.8 | 15.0 / 20.9 | 16.8 / 21.9 |
| Output P1dB (dBm) | transistors, backoff and compress | 5.15 |  |  | 17.46 |
| Output P1dB (dBm) | model, records | 2.99 | 8.67 | 15.06 | 17.47 |
| Drain efficiency at P1dB (%) | transistors, backoff and compress | 16.6 |  |  | 30.4 |
| Drain efficiency at P1dB (%) | model, records | 12.3 | 18.2 | 28.5 | 32.0 |
| Drain efficiency in back-off, at the one-cell P1dB output (%) | transistors, backoff | 16.6 |  |  | 6.1 |
| Output at -5 dBm (dBm) | transistors, model bench | 7.30 | 12.02 | 15.93 | 17.62 |
| Output at -5 dBm (dBm) | model, model bench | 7.14 | 11.92 | 15.94 | 17.73 |
| Drain efficiency at -5 dBm (%) | model, records | 19.7 | 25.8 | 31.7 | 33.1 |
| Output at +6 dBm (dBm) | transistors, states, settled | 7.73 | 12.58 | 16.65 | 18.43 |
| Output at +6 dBm, 1.8 / 2.2 / 2.5 GHz (dBm) | transistors, band |  |  |  | 18.65 / 18.44 / 17.57 |
| Output at +6 dBm, 1.8 / 2.2 / 2.5 GHz (dBm) | model, records | 6.71 / 7.73 / 7.23 | 11.71 / 12.70 / 12.18 | 15.96 / 16.76 / 16.26 | 17.99 / 18.52 / 18.11 |
| Band deviation (dB) | transistors, band |  |  |  | 0.86 |
| Band deviation (dB) | model, records | 1.02 | 0.99 | 0.80 | 0.53 |
| Output noise (dBm/Hz) | transistors, .noise in the model bench | -150.4 | -147.3 | -145.9 | -145.0 |
| Rollett K, lowest over 0.1 to 10 GHz (at GHz) | transistors, smallsig raw at cfcde13 | 121.1 (2.24) | 44.3 (2.24) | 23.0 (2.24) | 13.3 (2.00) |
| Rollett \|delta\|, highest over 0.1 to 10 GHz (at GHz) | transistors, smallsig raw at cfcde13 | 0.9995 (0.10) | 0.9995 (0.10) | 0.9995 (0.10) | 0.9995 (0.10) |

![Compression and efficiency per state at tt, model](plots/model_compression_tt.png)

![State transfer and back-off at tt, model](plots/model_state_transfer_tt.png)

## All cells on, every corner

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Output P1dB (dBm) | 17.46 | 16.27 | 17.58 | 17.42 | 17.68 | at least 16 |
| Small-signal gain (dB) | 24.24 | 20.58 | 22.16 | 22.36 | 26.47 |  |
| Drain efficiency at P1dB (%) | 30.4 | 26.2 | 32.7 | 28.4 | 31.0 | at least 20 |
| Drain minimum at P1dB (V) | 0.48 | 0.53 | 0.37 | 0.58 | 0.53 |  |
| AM-PM at P1dB (deg) | 4.88 | 3.28 | 4.28 | 4.37 | 6.89 | at most 8 (stretch) |
| Output drift of the top level, 10-19 to 31-40 ns (dB) | 0.016 | 0.022 | 0.016 | 0.017 | 0.013 | within 0.1 (plan) |
| Largest sg13_lv drain-source, compress run (V) | 1.10 | 1.13 | 1.03 | 1.15 | 1.09 | at most 1.3 |
| Largest sg13_hv drain-source, compress run (V) | 3.01 | 2.86 | 2.86 | 3.16 | 3.16 | at most 3.3 |

The stretch goal of 19 dBm at tt is missed (17.46 dBm). The plan's design point of 16.5 dBm is met at every corner but ss_hot (16.27 dBm, listed in signoff/pending).

![Compression at tt, transistors](plots/compression_tt.png)

## Band

Saturated output at one fixed drive of +6 dBm available, about 10 dB past the input P1dB of tt, with all cells on (bench band).

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Output at 1.8 GHz (dBm) | 18.65 | 17.35 | 18.34 | 18.52 | 19.30 |  |
| Output at 2.2 GHz (dBm) | 18.43 | 17.36 | 18.08 | 18.48 | 18.89 |  |
| Output at 2.5 GHz (dBm) | 17.57 | 16.37 | 17.19 | 17.53 | 17.98 |  |
| Larger deviation from 2.2 GHz (dB) | 0.86 | 0.99 | 0.89 | 0.95 | 0.91 | at most 1 |

The model's sweep from 1.6 to 2.7 GHz (`make records` at tt) moves its 2.2 GHz figure by the ratio that the driver's small-signal sweep, the cell's own output admittance and a shared drain-voltage knee give. At tt it reads 17.99 / 18.52 / 18.11 dBm at 1.8, 2.2 and 2.5 GHz with all cells on, against 18.64 / 18.43 / 17.57 dBm from the band bench. It gives less than half of the drop at 2.5 GHz and reads 0.65 dB low at 1.8 GHz, where the transistors gain 0.21 dB, so its band figures are rough, within about 0.7 dB of the transistors with all cells on. Its figures for states 1 to 3 are in doc/model_records.md.

![Gain and saturated output from 1.6 to 2.7 GHz at tt, model](plots/model_sweep_tt.png)

## States, every corner

Small-signal gain |S21| at 2.2 GHz from the 100 ohm differential source into 50 ohm (bench smallsig). Rollett K and |delta| are taken over 0.1 to 10 GHz and all four states. The state outputs come from one run that steps 1, 2, 3, 4, 3, 2, 1 at +6 dBm (bench states), each read over the last 16 periods (7.3 ns) of its 30 ns dwell. The bench refuses a dwell whose output, as a two-period envelope, is not within 0.5 dB of that reading when the window opens, and the outputs per state below are those of each state's first dwell, on the way up. The step time runs from the enable edge until the envelope stays within 0.5 dB of the reading. States 1 and 2 run at the low cascode-gate level and states 3 and 4 at the high one. The states bench also prints the two levels (from operating points of states 1 and 4), each on cell's vcas against the level of its state (two-period mean, from 5 ns after its own step), and at each step down the lead of the remaining cells' low level over the leaving switch's closing, and of that closing over the leaving cell's bias-off.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Gain, state 1 (dB) | 17.95 | 13.82 | 15.57 | 16.82 | 20.84 | at least 13 |
| Gain, state 2 (dB) | 21.37 | 17.60 | 19.14 | 20.02 | 23.97 | at least 13 |
| Gain, state 3 (dB) | 22.94 | 19.23 | 20.91 | 21.19 | 25.31 | at least 13 |
| Gain, state 4 (dB) | 23.89 | 20.27 | 21.86 | 22.00 | 26.08 | at least 13 |
| S11, state 1 (dB) | -16.1 | -16.4 | -17.9 | -13.1 | -12.9 |  |
| S11, state 4 (dB) | -15.1 | -15.1 | -16.1 | -12.6 | -12.3 |  |
| Rollett K, lowest | 15.35 | 19.11 | 13.98 | 21.21 | 6.82 | above 1 |
| Rollett \|delta\|, highest | 0.9995 | 0.9994 | 0.9994 | 0.9996 | 0.9996 | below 1 |
| Output, state 1 (dBm) | 7.73 | 6.89 | 7.11 | 8.12 | 7.89 |  |
| Output, state 2 (dBm) | 12.58 | 11.92 | 12.05 | 12.90 | 12.30 |  |
| Output, state 3 (dBm) | 16.65 | 15.60 | 16.27 | 16.75 | 17.11 |  |
| Output, state 4 (dBm) | 18.43 | 17.39 | 18.08 | 18.46 | 18.85 |  |
| Smallest step over the run (dB) | 1.77 | 1.65 | 1.72 | 1.71 | 1.70 | at least 1 |
| Largest sg13_lv drain-source, states run (V) | 1.18 | 1.20 | 1.16 | 1.20 | 1.16 | at most 1.3 |
| Largest sg13_hv drain-source, states run (V) | 3.10 | 2.94 | 3.01 | 3.25 | 3.27 | at most 3.3 |
| Enable edge to output within 0.5 dB, slowest step up (ns) | 12.9 | 19.8 | 15.5 | 11.7 | 8.9 | at most 25 (project row) |
| Enable edge to output within 0.5 dB, slowest step down (ns) | 14.1 | 19.3 | 18.6 | 11.1 | 8.9 | at most 25 (project row) |
| Switch edges beyond the joining or leaving cell's own | 0 | 0 | 0 | 0 | 0 | none |
| vcas against vcas_ref when a switch opens, largest (mV) | 34 | 19 | 17 | 33 | 35 | at most 50 (project row) |
| Low and high cascode-gate level (V) | 1.329 / 1.528 | 1.499 / 1.684 | 1.392 / 1.581 | 1.279 / 1.488 | 1.161 / 1.370 | |
| On cells' vcas against the level of the state, largest (mV) | 16 | 20 | 14 | 22 | 17 | at most 30 (plan) |
| Step down: the others at the low level, before the leaving switch closes, smallest lead (ns) | 5.5 | 10.6 | 10.3 | 3.5 | 3.2 | above 0 (plan) |
| Step down: leaving switch closed, before its bias goes, smallest lead (ns) | 6.3 | 10.3 | 8.4 | 4.9 | 3.0 | above 0 (plan) |

The slowest step is the one from state 2 to 3 at ss_hot, where the level also rises. From its enable edge the joining cell's vcas is within 50 mV of vcas_ref at 9.3 ns, the sense reads ready at 9.9 ns and the latch is set at 11.1 ns, the switch gate is under vdd at 13.0 ns and open is sensed at 13.8 ns, the level rises at 18.1 ns and the output is within 0.5 dB at 19.8 ns. The same step at tt takes 12.9 ns. On a step down the leaving switch closes after the enable's fall has passed an RC delay, so that the other cells' vcas reaches the low level first, and the output follows within about 1 ns.

![Small-signal gain per state at tt, transistors](plots/gain_tt.png)

![State steps at tt, transistors](plots/states_tt.png)

## Back-off

One cell is driven to its own P1dB, and four cells are then driven to the same output (bench backoff).

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| One-segment P1dB (dBm) | 5.15 | 3.91 | 5.61 | 5.29 | 4.13 |  |
| One-segment efficiency there (%) | 16.6 | 12.7 | 17.9 | 15.8 | 14.7 |  |
| Four-segment efficiency at that output (%) | 6.1 | 5.3 | 8.2 | 5.5 | 5.1 |  |
| Ratio | 2.74 | 2.38 | 2.18 | 2.85 | 2.87 | at least 1.5 |

## Stress

The largest drain-source voltage of every device of each class, over the compression run and over the states run, at the worst corner. The margin is the limit less that figure.

| Device class | Limit (V) | Compression run, worst (V) | Margin (V) | States run, worst (V) | Margin (V) |
|---|---|---|---|---|---|
| sg13_lv | 1.3 | 1.15 (ff_hot) | +0.15 | 1.20 (ff_hot) | +0.10 |
| sg13_hv and the off switch | 3.3 | 3.16 (ff_hot) | +0.14 | 3.27 (ff_cold, pa_select's shifter) | +0.029 |

## Supply, bias and start-up

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| vcas_ref (V) | 1.528 | 1.681 | 1.561 | 1.488 | 1.370 |  |
| Cell drain current per side, idle, state 4 (mA) | 3.78 | 3.69 | 2.40 | 4.08 | 3.68 | at most 4.16, 1.1 times tt (plan) |
| Cell drain current per side, idle, state 1 (mA) | 3.82 | 3.78 | 2.39 | 4.28 | 3.72 | at most 4.16 (plan) |
| Reference mirror Vds, smallest (V) | 1.05 | 0.95 | 0.88 | 1.26 | 1.16 | at least 0.15 (project row) |
| Driver DC drop (V) | 0.593 | 0.569 | 0.551 | 0.627 | 0.599 |  |
| Cell-gate swing at the driver's 1 dB compression, 2.2 GHz (V) | 0.447 | 0.384 | 0.477 | 0.473 | 0.538 | at least 0.45 (project row) |
| vcas loop phase margin (deg) | 86 | 92 | 85 | 86 | 84 | at least 45 (project row) |
| Driver reference loop phase margin (deg) | 89 | 90 | 88 | 89 | 88 | at least 45 (project row) |
| vcas_ref settling after a 1 us ramp (ns) | 522 | 824 | 1088 | 238 | 255 | at most 2000 (project row) |
| Bias references settling after a 1 us ramp, the later of the core and the cap (ns) | 193 | 333 | 521 | 133 | 61 | at most 2000 |
| Shorting-switch on resistance, off cell (ohm) | 5.67 | 9.25 | 5.97 | 5.94 | 3.56 | at most 10 (project row) |

Quiescent power with all segments on at tt, from a transient from the supply ramp (bench quiescent): 95.7 mW, of which vdd 46.9 mW, vddpa 45.4 mW and vddh 3.39 mW (limit 100 mW). Each cell idles at 3.78 mA per side there, and cell 1 alone, at the low level with the reference boost, at 3.82 mA. The class-AB cap holds ss_hot and ff_hot at 3.69 and 4.08 mA (doc/bias.md).

## Model against transistors

Output power per state at -5 dBm, from the model and from the whole amplifier (bench model). The row model_agreement holds the largest difference to 1 dB at every corner.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| State 4, model / transistors (dBm) | 17.73 / 17.62 | 15.41 / 15.62 | 17.38 / 17.44 | 16.95 / 16.98 | 18.30 / 18.35 |
| State 3, model / transistors (dBm) | 15.94 / 15.93 | 13.65 / 13.90 | 15.79 / 15.65 | 15.42 / 15.48 | 16.69 / 16.74 |
| State 2, model / transistors (dBm) | 11.93 / 12.03 | 10.49 / 10.77 | 11.53 / 11.58 | 11.78 / 11.92 | 11.85 / 11.96 |
| State 1, model / transistors (dBm) | 7.15 / 7.31 | 5.55 / 5.85 | 6.56 / 6.71 | 7.24 / 7.44 | 7.49 / 7.62 |
| Gate swing of state 4, model / transistors (V) | 0.842 / 0.843 | 0.674 / 0.673 | 0.877 / 0.878 | 0.755 / 0.755 | 0.984 / 0.986 |
| Largest difference (dB), limit 1 | 0.160 | 0.297 | 0.142 | 0.196 | 0.131 |
| Scaled loads against the Z-parameters (dB) | 0.133 | 0.154 | 0.145 | 0.126 | 0.121 |
| Cascode-gate level of the cell curve, state 1 / state 4 (V) | 1.334 / 1.534 | 1.505 / 1.692 | 1.396 / 1.585 | 1.287 / 1.497 | 1.165 / 1.375 |

## Noise floor

Output noise density at rf_out at 2.2 GHz into 50 ohm, from .noise of the whole amplifier with no RF (bench model). It is a small-signal estimate at the quiescent point, because ngspice has no periodic noise analysis, and it says nothing about the noise of a compressed amplifier. The driver's rppd feed resistor gives 4kTR of noise in the same run (model.rppd_noise_ratio 1.000), so the poly resistors are in the figure.

| State | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 1 | -150.3 | -153.4 | -154.2 | -149.8 | -148.3 |
| 2 | -147.3 | -150.0 | -151.0 | -147.0 | -145.5 |
| 3 | -145.8 | -148.6 | -149.4 | -146.0 | -144.3 |
| 4 | -144.9 | -147.6 | -148.5 | -145.3 | -143.6 |

## Matching

Ten fixed-seed mismatch samples at tt, driven at the input that gives 17.5 dBm on the small-signal gain, near P1dB (bench mismatch). Over the ten samples, the largest DC current split between the two halves of a cell ranges from 1.2 to 5.1 %, and the second harmonic at the output from -71.8 to -58.6 dBc. The specification sets no limit on either. Each half of the common source and of the cascode is one device, so each takes its own mismatch draw.

## Schematic and drawn cell

This comparison belongs to the second cut, before the level by state, and was not run again. Commit 94a5eea has the same circuits as eddd273, but its driver bench ran 30 ns levels, and it had neither the model bench nor rshunt. It was run whole with pa_cell from its schematic netlist, outside CI: `signoff run` on a copy of signoff/bamco.toml without the pa_cell layout entry (11.7 minutes of wall time, 75 core-minutes). The table gives the worst corner of each row in that run and in the CI run at 94a5eea with the drawn cell. The band row is met only with the drawn cell. Its wiring adds about 270 fF to each drain, which moves the primary tank down, and we have not separated that from the other wiring loads. Every other locked row had the same status in both runs. The model row did not exist then.

| Row | Limit | Schematic, worst | Drawn cell extracted, worst |
|---|---|---|---|
| Output P1dB, all segments on, 2.2 GHz, 50 ohm | at least 16 dBm | 16.162 dBm at ss_hot (met) | 16.141 dBm at ss_hot (met) |
| Drain efficiency at P1dB, all segments on | at least 20 % | 25.223 % at ff_hot (met) | 24.543 % at ff_hot (met) |
| Largest drain-source voltage of any sg13_lv device over the compression run | at most 1.3 V | 1.2242 V at ff_hot (met) | 1.1689 V at ff_hot (met) |
| Largest drain-source voltage of any sg13_hv device or off switch over the compression run | at most 3.3 V | 3.166 V at ff_hot (met) | 3.1654 V at ff_hot (met) |
| Largest drain-source voltage of any sg13_lv device while the states are stepped up and down | at most 1.3 V | 1.484 V at ff_hot (missed) | 1.4471 V at ss_hot (missed) |
| Largest drain-source voltage of any sg13_hv device or off switch while the states are stepped up and down | at most 3.3 V | 3.2721 V at ff_cold (met) | 3.2352 V at ff_cold (met) |
| Output P1dB at typical, stretch goal | at least 19 dBm | 17.446 dBm at tt (missed) | 17.373 dBm at tt (missed) |
| AM-PM at P1dB, all segments on, stretch goal | at most 8 deg | 10.04 deg at ff_cold (missed) | 8.4083 deg at ff_cold (missed) |
| Drain efficiency of one segment at its P1dB over that of four segments at the same output | at least 1.5 | 2.0107 at ss_cold (met) | 1.8799 at ss_cold (met) |
| Saturated output at fixed drive at 1.8 and 2.5 GHz against 2.2 GHz, all segments on | at most 1 dB | 1.2098 dB at ss_hot (missed) | 0.97736 dB at ss_hot (met) |
| Small-signal gain at 2.2 GHz, lowest over states 1 to 4 | at least 13 dB | 14.825 dB at ss_hot (met) | 14.308 dB at ss_hot (met) |
| Rollett K, lowest over 0.1 to 10 GHz and states 1 to 4 (must exceed 1) | at least 1 | 3.9403 at ff_hot (met) | 5.881 at ff_cold (met) |
| Rollett delta magnitude, highest over 0.1 to 10 GHz and states 1 to 4 (must stay below 1) | at most 1 | 0.99962 at ff_hot (met) | 0.99962 at ff_hot (met) |
| Quiescent supply power, all segments on, from a transient | at most 100 mW | 95.287 mW at tt (met) | 95.287 mW at tt (met) |
| Time from the end of a supply ramp until the bias reference is within 5% of its final value | at most 2000 ns | 508.69 ns at ss_cold (met) | 522.73 ns at ss_cold (met) |
| Smallest output step between adjacent states, stepping up and down in one run, typical corner | at least 1 dB | 1.6049 dB at tt (met) | 1.6411 dB at tt (met) |
| Smallest output step between adjacent states, stepping up and down in one run | at least 1 dB | 1.3074 dB at ff_cold (met) | 1.3745 dB at ff_cold (met) |
| Largest DC current split between the two halves of a cell, mismatch samples (reported; the specification sets no limit) | no limit | 3.1939 % at tt sample 1 (measured) | 1.8642 % at tt sample 1 (measured) |
| Second harmonic at the output near P1dB, mismatch samples (reported; the specification sets no limit) | no limit | -85.442 dBc at tt sample 1 (measured) | -65.111 dBc at tt sample 1 (measured) |
| Largest per-state output power difference between the model and the transistors | at most 1 dB | not measured | not measured |
| Driver output swing per side at its own 1 dB compression, loaded by the four cells | at least 0.45 V | 0.33158 V at ff_hot (missed) | 0.34484 V at ss_hot (missed) |
| Differential on resistance of the shorting switch of an off cell, vddh = vdd + 1.45 V at ss | at most 10 ohm | 9.2688 ohm at ss_hot (met) | 9.2482 ohm at ss_hot (met) |
| Smallest drain-source voltage of a cell's reference mirror output, all segments on | at least 0.15 V | 0.87972 V at ss_cold (met) | 0.87972 V at ss_cold (met) |
| Phase margin of the cascode-gate loop that drives the cells' vcas followers | at least 45 deg | 84.894 deg at ff_cold (met) | 84.894 deg at ff_cold (met) |
| Phase margin of the loop that sets the driver's V/R reference current | at least 45 deg | 87.758 deg at ff_cold (met) | 87.758 deg at ff_cold (met) |
| Time from the end of a supply ramp until vcas_ref is within 2% of its final value | at most 2000 ns | 924.6 ns at ss_cold (met) | 924.6 ns at ss_cold (met) |

## Area

pa_cell as drawn by layout/pa_cell.py is 69,554 um2 (310.0 x 224.3 um), of which the MIM capacitors take about a quarter. The networks and the combiner are not drawn. `python3 -m bamco.area` estimates each coil as a square spiral of 10 um TopMetal2 lines at 2 um spacing, sized by the modified Wheeler expression of Mohan and others ("Simple Accurate Expressions for Planar Spiral Inductances", the modified Wheeler expression and its table I), with a 20 um keep-out ring. Each combiner secondary is a single turn stacked under its primary, so the primary sets the area. pa_bias and pa_driver are neither drawn nor estimated.

| Item | Count | Inductance (nH) | Turns | Area (um2) |
|---|---|---|---|---|
| pa_cell, drawn | 4 | | | 278,216 |
| input match coil | 1 | 5.25 | 3 | 116,740 |
| interstage coils | 5 | 8.40 | 3 | 1,090,122 |
| interstage MIM capacitors | 2 |  |  | 26,621 |
| combiner transformers | 4 | 4.31 | 2 | 927,707 |
| combiner MIM capacitors | 5 |  |  | 2,835 |
| total, before routing and pads | | | | 2,442,240 |

![pa_cell layout](plots/pa_cell_layout.png)

## Not met

These stand in signoff/pending with their reasons and recorded attempts (doc/design_notes.md).

| Item | Best figure | Limit |
|---|---|---|
| Cell-gate swing at the driver's 1 dB compression (project row), out of reach inside the quiescent budget | 0.384 V at ss_hot, 2.2 GHz (band edges in doc/driver_band.md) | at least 0.45 V |
| P1dB, all on, design point | 16.27 dBm at ss_hot | at least 16.5 dBm (plan; 16 dBm, the specification's, is met) |
| Small-signal gain in state 1 | 13.82 dB at ss_hot | at least 14 dB (plan; 13 dB, the specification's, is met) |
| Idle current per side in state 1 | 4.28 mA at ff_hot, 1.13 times tt | at most 1.1 times tt (plan) |
| Cascode-gate loop gain at ss_hot_bcs, outside CI (doc/crossings.md) | 1.9 dB, vcas up to 37 mV off its level | a working loop, 30 mV (plan) |
| Largest sg13_lv drain-source voltage with vddh arriving late, outside CI at cab2546, before the cap's start-up got its cascode | 1.637 V | at most 1.3 V |
| Whole CI run, user CPU | 160.5 core-minutes | at most 130 (plan) |
| Band with pa_cell's schematic netlist, outside CI at 94a5eea | 1.21 dB at ss_hot | at most 1 dB |
| P1dB at tt, stretch goal | 17.37 dBm | at least 19 dBm |
| AM-PM at P1dB, stretch goal | 8.4 deg at ff_cold | at most 8 deg |