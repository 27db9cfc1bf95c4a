# BAMCO datasheet (first cut, schematic)

BAMCO is a 2.2 GHz segmented class-AB power amplifier on IHP SG13G2 with four switchable cells behind a series transformer combiner. This sheet gives the figures of the first-cut schematic. Every figure comes from one run of `signoff run signoff/bamco.toml` on the schematic netlists (no layout is extracted yet), at the locked corners, unless a line says otherwise. Figures that miss the specification are marked, and signoff/pending lists them with their reasons.

## Pins and supplies

| Pin | Direction | Level | Function |
|---|---|---|---|
| rf_inp, rf_inn | in | 100 ohm differential source | RF input, AC-coupled inside |
| rf_out | out | 50 ohm | Board side of the output bond wire |
| en1 .. en4 | in | 0 / vdd | Segment enables, high is on |
| vdd | supply | 1.4 to 1.6 V | Bias, driver, enable logic |
| vddpa | supply | equal to vdd | Centre taps of the primaries (cell drain supply) |
| vddh | supply | 2.85 to 3.15 V, at least vdd + 1.45 V | Switch-gate rail, no DC load; up before RF or any enable |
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
| Output P1dB (dBm) | 15.30 | 10.28 | 13.81 | 14.98 | 17.97 | at least 16 (missed) |
| Drain efficiency at P1dB (%) | 25.5 | 14.1 | 23.7 | 22.1 | 32.5 | at least 20 (missed at ss_hot) |
| AM-PM at P1dB (deg) | 0.69 | 2.41 | 7.92 | 0.49 | 1.29 | at most 8 (stretch) |
| Band: 1.8 and 2.5 GHz against 2.2 GHz at +8 dBm drive (dB) | 1.27 | 1.46 | 1.68 | 1.20 | 1.01 | at most 1 (missed) |
| Largest sg13_lv drain-source, compress run (V) | 1.10 | 0.83 | 0.85 | 1.36 | 1.38 | at most 1.3 (missed at ff) |
| Largest sg13_hv drain-source, compress run (V) | 3.04 | 2.87 | 2.87 | 3.19 | 3.20 | at most 3.3 |

![Compression at tt](plots/compression_tt.png)

## Per state

Small-signal gain |S21| at 2.2 GHz from the 100 ohm differential source into 50 ohm (bench smallsig). Rollett K and |delta| are taken over 0.1 to 10 GHz and all four states.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Gain, state 1 (dB) | 7.94 | 5.04 | 3.52 | 7.70 | 9.49 | at least 13 (missed) |
| Gain, state 4 (dB) | 12.07 | 9.07 | 7.23 | 12.48 | 14.05 | at least 13 |
| Rollett K, lowest | 38.6 | 50.1 | 62.2 | 37.4 | 33.0 | above 1 |
| Rollett \|delta\|, highest | 0.989 | 0.989 | 0.989 | 0.989 | 0.989 | below 1 |

![Small-signal gain per state at tt](plots/gain_tt.png)

At tt, the output at +8 dBm of drive steps 7.6, 12.5, 14.9 and 16.2 dBm for states 1 to 4 (bench states, one run up and down). The smallest step over the run is 1.29 dB at tt, 0.95 dB at ss_hot, 0.81 dB at ss_cold, 1.36 dB at ff_hot and 1.65 dB at ff_cold, against at least 1 dB. The largest sg13_lv drain-source voltage while stepping is 1.23 V at tt and 1.59 V at ff_cold, and the largest sg13_hv one is 3.10 V at tt and 3.32 V at ff_cold.

![State steps at tt](plots/states_tt.png)

## Back-off

One segment is driven to its own P1dB, and four segments are then driven to the same output (bench backoff). The drain efficiency of one segment is 2.55 times that of four at tt, and at least 2.20 times at every corner (limit 1.5). At tt the one-segment P1dB is 5.9 dBm.

## Supply and bias

| Figure | Value | Limit |
|---|---|---|
| Quiescent power, all on, tt (from a 1.5 us transient) | 94.1 mW (vdd 51.6 mW, vddpa 42.4 mW, vddh below 1 nW) | at most 100 mW |
| Bias settling after a 1 us supply ramp | 0 ns at tt, ss_hot and both ff corners, 58 ns at ss_cold | at most 2000 ns |
| Shorting-switch on resistance, off cell | 5.7 ohm at tt, 9.3 ohm at ss_hot | at most 10 ohm (project row) |
| Driver swing per side at its own 1 dB compression | 0.37 V at tt, 0.28 V at ss_hot | at least 0.45 V (project row, missed) |

## Matching

Ten fixed-seed mismatch samples at tt with +4 dBm of drive (bench mismatch). The largest DC current split between the two halves of a cell is 1.1 to 2.2 %, and the second harmonic at the output is -75 to -54 dBc. The specification sets no limit on either.

## Area

pa_cell is not drawn yet, so no area is given.
