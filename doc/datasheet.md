# BAMCO datasheet (second cut)

BAMCO is a 2.2 GHz segmented class-AB power amplifier on IHP SG13G2 with four switchable cells behind a series transformer combiner. Every figure on this sheet comes from the clean-clone run of `bash .ci/run` at commit 94a5eea (`signoff run signoff/bamco.toml`), with the drawn pa_cell simulated from its extraction inside the whole amplifier and the other blocks from their schematics, at the locked corners, unless a line says otherwise. Figures that miss the specification are marked, and signoff/pending lists them with their reasons. The Python model is not built yet, so the sheet has no model figures, no noise floor and no band sweep beyond the three band frequencies.

## Pins and supplies

| Pin | Direction | Level | Function |
|---|---|---|---|
| rf_inp, rf_inn | in | 100 ohm differential source | RF input, AC-coupled inside |
| rf_out | out | 50 ohm | Board side of the output bond wire |
| en1 .. en4 | in | 0 / vdd | Segment enables, high is on |
| vdd | supply | 1.4 to 1.6 V | Bias, driver, enable logic |
| vddpa | supply | equal to vdd | Centre taps of the primaries (cell drain supply) |
| vddh | supply | 2.85 to 3.15 V, at least vdd + 1.45 V | Switch gates, the cascode-gate loop and the cells' vcas followers; up before RF or any enable |
| vss | ground | 0 V | |

## Corners

| Corner | Process | vdd (V) | vddh (V) | Temperature (C) | Passives |
|---|---|---|---|---|---|
| tt | tt | 1.5 | 3.0 | 27 | typical |
| ss_hot | ss | 1.4 | 2.85 | 105 | wcs |
| ss_cold | ss | 1.4 | 2.85 | -40 | wcs |
| ff_hot | ff | 1.6 | 3.15 | 105 | bcs |
| ff_cold | ff | 1.6 | 3.15 | -40 | bcs |

## All segments on, 2.2 GHz

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Output P1dB (dBm) | 17.37 | 16.14 | 17.38 | 16.28 | 16.97 | at least 16 |
| Small-signal gain (dB) | 24.51 | 21.48 | 22.31 | 25.63 | 26.45 |  |
| Drain efficiency at P1dB (%) | 30.2 | 25.8 | 32.3 | 24.5 | 28.7 | at least 20 |
| Drain minimum at P1dB (V) | 0.48 | 0.54 | 0.38 | 0.70 | 0.61 |  |
| AM-PM at P1dB (deg) | 6.18 | 4.58 | 4.86 | 3.76 | 8.41 | at most 8 (stretch, missed at ff_cold) |
| Largest sg13_lv drain-source, compress run (V) | 1.09 | 1.15 | 1.01 | 1.17 | 1.03 | at most 1.3 |
| Largest sg13_hv drain-source, compress run (V) | 3.01 | 2.87 | 2.86 | 3.17 | 3.16 | at most 3.3 |

The stretch goal of 19 dBm at tt is missed (17.37 dBm).

![Compression at tt](plots/compression_tt.png)

## Band

Saturated output at one fixed drive of +6 dBm available, 10.4 dB past the input P1dB of tt, with all segments on (bench band).

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Output at 1.8 GHz (dBm) | 18.61 | 17.39 | 18.21 | 18.77 | 19.02 |  |
| Output at 2.2 GHz (dBm) | 18.47 | 17.50 | 18.01 | 18.78 | 18.50 |  |
| Output at 2.5 GHz (dBm) | 17.60 | 16.52 | 17.11 | 17.91 | 17.56 |  |
| Larger deviation from 2.2 GHz (dB) | 0.87 | 0.98 | 0.90 | 0.87 | 0.95 | at most 1 |

## Per state

Small-signal gain |S21| at 2.2 GHz from the 100 ohm differential source into 50 ohm (bench smallsig). Rollett K and |delta| are taken over 0.1 to 10 GHz and all four states. The state outputs come from one run that steps 1, 2, 3, 4, 3, 2, 1 at the band drive (bench states), each read over the last 10 ns of its 40 ns dwell.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Gain, state 1 (dB) | 17.99 | 14.31 | 15.72 | 19.15 | 20.57 | at least 13 |
| Gain, state 2 (dB) | 21.50 | 18.20 | 19.37 | 22.64 | 23.79 | at least 13 |
| Gain, state 3 (dB) | 23.15 | 20.05 | 21.03 | 24.27 | 25.24 | at least 13 |
| Gain, state 4 (dB) | 24.14 | 21.15 | 22.00 | 25.22 | 26.06 | at least 13 |
| S11, state 1 (dB) | -16.0 | -16.2 | -17.6 | -13.0 | -12.9 |  |
| S11, state 4 (dB) | -15.0 | -14.8 | -15.7 | -12.2 | -12.2 |  |
| Rollett K, lowest | 12.97 | 16.05 | 13.30 | 6.04 | 5.88 | above 1 |
| Rollett \|delta\|, highest | 0.9995 | 0.9994 | 0.9994 | 0.9996 | 0.9996 | below 1 |
| Output, state 1 (dBm) | 8.77 | 7.70 | 8.25 | 9.12 | 9.10 |  |
| Output, state 2 (dBm) | 13.90 | 12.89 | 13.38 | 14.29 | 14.18 |  |
| Output, state 3 (dBm) | 16.61 | 15.65 | 16.09 | 16.99 | 16.75 |  |
| Output, state 4 (dBm) | 18.34 | 17.43 | 17.83 | 18.70 | 18.30 |  |
| Smallest step over the run (dB) | 1.64 | 1.62 | 1.57 | 1.64 | 1.37 | at least 1 |
| Largest sg13_lv drain-source, states run (V) | 1.34 | 1.45 | 1.27 | 1.44 | 1.20 | at most 1.3 (missed at tt, ss_hot, ff_hot) |
| Largest sg13_hv drain-source, states run (V) | 3.07 | 2.91 | 2.94 | 3.22 | 3.24 | at most 3.3 |
| vcas against vcas_ref when a switch opens, largest (mV) | 4 | 3 | 12 | 15 | 35 |  |

![Small-signal gain per state at tt](plots/gain_tt.png)

![State steps at tt](plots/states_tt.png)

## Back-off

One segment is driven to its own P1dB, and four segments are then driven to the same output (bench backoff).

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| One-segment P1dB (dBm) | 5.15 | 1.43 | 6.54 | 4.19 | 6.35 |  |
| One-segment efficiency there (%) | 15.7 | 8.5 | 17.3 | 11.7 | 19.7 |  |
| Four-segment efficiency at that output (%) | 6.1 | 3.2 | 9.2 | 3.9 | 6.9 |  |
| Ratio | 2.58 | 2.64 | 1.88 | 2.99 | 2.84 | at least 1.5 |

## Supply and bias

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| vcas_ref (V) | 1.528 | 1.702 | 1.566 | 1.509 | 1.330 |  |
| Cell drain current per side, idle, bench vcas_loop (mA) | 3.78 | 3.93 | 2.40 | 5.71 | 3.57 |  |
| Reference mirror Vds, smallest (V) | 1.05 | 0.95 | 0.88 | 1.23 | 1.16 | at least 0.15 (project row) |
| Driver DC drop (V) | 0.593 | 0.569 | 0.551 | 0.627 | 0.599 |  |
| Cell-gate swing at the driver's 1 dB compression, worst of three frequencies (V) | 0.39 | 0.34 | 0.40 | 0.36 | 0.38 | at least 0.45 (project row, missed) |
| vcas loop phase margin (deg) | 86 | 87 | 86 | 87 | 85 | at least 45 (project row) |
| Driver reference loop phase margin (deg) | 89 | 90 | 88 | 89 | 88 | at least 45 (project row) |
| vcas_ref settling after a 1 us ramp (ns) | 394 | 637 | 925 | 112 | 158 | at most 2000 (project row) |
| Bias reference settling after a 1 us ramp (ns) | 185 | 312 | 523 | 2 | 64 | at most 2000 |
| Shorting-switch on resistance, off cell (ohm) | 5.67 | 9.25 | 5.97 | 5.94 | 3.56 | at most 10 (project row) |

Quiescent power with all segments on at tt, from a 1.5 us transient (bench quiescent): 95.3 mW, of which vdd 46.6 mW, vddpa 45.3 mW and vddh 3.3 mW (limit 100 mW). Each cell idles at 3.78 mA per side there.

## Matching

Ten fixed-seed mismatch samples at tt, driven at the input that gives 17.5 dBm on the small-signal gain, near P1dB (bench mismatch). Over the ten samples, the largest DC current split between the two halves of a cell ranges from 0.9 to 3.7 %, and the second harmonic at the output from -69.2 to -57.5 dBc. The specification sets no limit on either. Each half of the common source and of the cascode is one device, so each takes its own mismatch draw.

## Schematic and drawn cell

The same commit was also run whole with pa_cell from its schematic netlist, outside CI: `signoff run` on a copy of signoff/bamco.toml without the pa_cell layout entry, in the clone of the CI run (11.7 minutes of wall time, 75 core-minutes). The table gives the worst corner of each row in both runs. The band row is met only with the drawn cell. Its wiring adds about 270 fF to each drain, which moves the primary tank down; we have not separated that from the other wiring loads. Every other locked row has the same status in both runs.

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

pa_cell as drawn by layout/pa_cell.py is 56,599 um2 (308.0 x 183.7 um), of which the MIM capacitors take about a quarter. The input network, the interstage and the combiner are not drawn. Their inductors are estimates of one- or two-turn spirals in the top metals and are not given an area here.

![pa_cell layout](plots/pa_cell_layout.png)
