# Crossing runs

The locked corners pair slow process with low supply and wcs passives, and fast process with high supply and bcs passives. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them, together with compress and states for the cell's knee and the sg13_lv midpoints, and one run had vddh arrive late. The last two crossings move vddh away from the value of the locked corner of the same process, to 3.15 V at ss_hot and to 3.05 V at ff_cold, the lowest that vdd = 1.6 V allows. They run outside CI, with `make -j6 crossings`, which writes one log a run to build/crossings/. The configuration is crossings/crossings.toml, which includes signoff/bamco.toml, so the benches, the rows and the drawn pa_cell's extraction are those of the sign-off. The figures below are from that run, with the drawn cell. It was made before the band and states drive went from +2 to +6 dBm, so the states and vddh-late figures are at +2 dBm; every other bench is as in the sign-off.

| Crossing | Process | vdd (V) | vddh (V) | Temperature (C) | Passives |
|---|---|---|---|---|---|
| ss_hot_bcs | ss | 1.4 | 2.85 | 105 | bcs |
| ff_cold_wcs | ff | 1.6 | 3.15 | -40 | wcs |
| ff_hot_low | ff | 1.4 | 2.85 | 105 | bcs |
| ss_cold_high | ss | 1.6 | 3.05 | -40 | wcs |
| ss_hot_vddh_high | ss | 1.4 | 3.15 | 105 | wcs |
| ff_cold_vddh_low | ff | 1.6 | 3.05 | -40 | bcs |

## Results

| Figure | ss_hot_bcs | ff_cold_wcs | ff_hot_low | ss_cold_high | Limit |
|---|---|---|---|---|---|
| Output P1dB, all on (dBm) | 15.50 (missed) | 15.84 (missed) | 14.65 (missed) | 17.94 | at least 16 |
| Drain efficiency at P1dB (%) | 24.1 | 24.6 | 21.8 | 31.2 | at least 20 |
| Drain minimum at P1dB (V) | 0.60 | 0.73 | 0.67 | 0.50 | |
| Largest sg13_lv Vds, compress (V) | 1.21 | 0.90 | 1.17 | 1.05 | at most 1.3 |
| Largest sg13_hv Vds, compress (V) | 2.87 | 3.16 | 2.87 | 3.06 | at most 3.3 |
| Smallest state step (dB) | 1.83 | 0.88 (missed) | 1.78 | 1.45 | at least 1 |
| Largest sg13_lv Vds, states (V) | 1.47 (missed) | 1.01 | 1.45 (missed) | 1.23 | at most 1.3 |
| Largest sg13_hv Vds, states (V) | 2.91 | 3.23 | 2.91 | 3.17 | at most 3.3 |
| Gain, state 1 (dB) | 16.7 | 17.6 | 18.5 | 16.4 | at least 13 |
| S11, worst state (dB) | -10.7 | -21.2 | -12.4 | -15.3 | |
| Rollett K, lowest | 20.1 | 9.7 | 6.1 | 11.3 | above 1 |
| Quiescent power (mW) | 104.5 | 82.9 | 113.9 | 81.2 | 100 at tt only |
| vcas_ref (V) | 1.75 | 1.26 | 1.56 | 1.54 | |
| Bias start-up (ns) | 220 | 170 | 68 | 412 | at most 2000 |
| Switch on resistance (ohm) | 9.25 | 3.56 | 6.54 | 6.49 | at most 10 |

Three crossings miss P1dB, and in each the gain curve compresses softly before the drains reach their knee. At ss_hot_bcs and ff_hot_low the hot cells idle at 4.9 and 5.8 mA a side (3.8 mA at tt), because the constant-gm core raises their current as mobility falls, and a cell biased that far into class A shows no expansion to offset its compression (expansion 0 dB at both). At ff_hot_low the supply is also at 1.4 V, while vcas follows the process to 1.56 V. At ff_cold_wcs, vcas is at 1.26 V and the drain minimum at P1dB stays at 0.73 V, so the knee is set by the low cascode gate. The same fast-cold setting gives the smaller state steps there. The states run misses the sg13_lv limit at both hot crossings for the reason given in doc/design_notes.md (the states stress and the band).

The quiescent row holds at tt alone, so the figures at the crossings are for information. They show that the cells' current, not the driver's, grows at the hot corners.

## States at the level by state

The runs above are of the second cut, with one cascode-gate level. With the level by state only the states bench was run again, at ff_hot_low, the crossing that the third design review named for the order of a step down: `signoff sim crossings/crossings.toml states --corner ff_hot_low` at cfcde13 gave a smallest step of 1.83 dB, sg13_lv at most 1.273 V and sg13_hv at most 2.945 V, the remaining cells at the low level at least 9.1 ns before the leaving switch gate passed vdd + 1.2 V, and the leaving bias under 1.0 V at least 12.3 ns after it. Each on cell's vcas stayed within 19 mV of the level of its state. The other crossings were not run again.

## Level independent of vddh

The cascode-gate level now holds with vddh, and its high level was set again for the knee (Bias, setting the high level). Two crossings were added for it, ss_hot_vddh_high and ff_cold_vddh_low, and the make target runs vcas_loop at every crossing as well. The compress, states and vcas_loop benches were run at every crossing with `signoff sim crossings/crossings.toml BENCH --corner NAME`, schematics of pa_bias, pa_select and pa_driver with the drawn cell, at the +6 dBm drive of the states bench. The other benches were not run again.

| Figure | ss_hot_bcs | ff_cold_wcs | ff_hot_low | ss_cold_high | ss_hot_vddh_high | ff_cold_vddh_low | Limit |
|---|---|---|---|---|---|---|---|
| High level, vcas_ref (V) | 1.732 | 1.323 | 1.480 | 1.588 | 1.688 | 1.370 | |
| Output P1dB, all on (dBm) | 15.54 (missed) | 17.02 | 14.88 (missed) | 18.47 | 16.10 | 17.59 | at least 16 |
| Drain efficiency at P1dB (%) | 24.3 | 28.3 | 22.9 | 32.9 | 25.8 | 30.8 | at least 20 |
| Drain minimum at P1dB (V) | 0.60 | 0.60 | 0.64 | 0.44 | 0.54 | 0.54 | |
| Largest sg13_lv Vds, compress (V) | 1.19 | 1.00 | 1.08 | 1.11 | 1.13 | 1.08 | at most 1.3 |
| Largest sg13_hv Vds, compress (V) | 2.87 | 3.16 | 2.86 | 3.06 | 3.16 | 3.06 | at most 3.3 |
| Smallest state step (dB) | 1.67 | 1.49 | 1.78 | 1.74 | 1.55 | 1.72 | at least 1 |
| Largest sg13_lv Vds, states (V) | 1.305 (missed) | 1.059 | 1.161 | 1.215 | 1.204 | 1.182 | at most 1.3 |
| Largest sg13_hv Vds, states (V) | 2.95 | 3.26 | 2.94 | 3.16 | 3.27 | 3.15 | at most 3.3 |
| On cells' vcas against the level of the state, largest (mV) | 37 | 23 | 19 | 18 | 23 | 14 | at most 30 (plan) |
| vcas loop phase margin (deg) | not measured | 84 | 87 | 85 | 87 | 84 | at least 45 |

At ss_hot_bcs the loop asks for more than the OTA can give from a 2.85 V vddh, so the level stops at 1.732 V with no loop gain, the phase margin cannot be read, and each on cell's vcas strays 37 mV from its level. With the previous level the same states run reached 1.357 V on an sg13_lv midpoint and a 57 mV stray. At ff_cold_wcs the states post reads the leaving cell's bias as gone 6.3 ns before its switch has closed on the step down from state 3 to 2, because the drop pulse takes every vcas under the 1.0 V threshold for 1.5 ns. The cell's vcas actually leaves the low level 14.9 ns after its switch gate has passed vdd + 1.2 V (Design notes, cascode-gate level without vddh). ss_hot_bcs and ff_hot_low miss P1dB as before, with their cells idling in class A.

## vddh arriving late

Bench benches/vddh_late.sp, at tt: vdd, vddpa and the enables of cells 1 and 2 ramp up in 100 ns with the RF drive of the states bench on, and vddh starts its own 100 ns ramp 1 us later. Until vddh is up no follower has a supply, so every cascode gate stays at 0 V, no cell conducts and no switch closes.

| Figure | Value | Limit |
|---|---|---|
| Largest sg13_lv Vds over the 1.4 us run (V) | 1.31 (missed) | at most 1.3 |
| Largest sg13_hv Vds over the 1.4 us run (V) | 3.02 | at most 3.3 |

No device of the switches, shifters or followers went past its limit while vddh was missing or ramping, so the open, undriven primaries that the plan warns of did not ring up here. The sg13_lv figure is the midpoint of an enabled cell once vddh is up and two cells run at the states drive, which is the state-2 case of the states run (doc/design_notes.md, the states stress and the band).

## Not run

The crossings were not run with mismatch, and the band, backoff and driver benches were not run at them.
