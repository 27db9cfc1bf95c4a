# Crossing runs

The locked corners pair slow process with low supply, low vddh and wcs passives, and fast process with high supply, high vddh and bcs passives. The specification's ranges also allow the crossings below, so each block's shortest bench is run once at each of them, together with compress and states for the cells' knee and the sg13_lv midpoints, vcas_loop for the cascode-gate level, and one run with vddh arriving late. The last two crossings move vddh away from the value of the locked corner of the same process, to 3.15 V at ss_hot and to 3.05 V at ff_cold, the lowest that vdd = 1.6 V allows.

They run outside CI, with `make -j6 crossings`, which writes one log a run to build/crossings/. The configuration is crossings/crossings.toml, which includes signoff/bamco.toml, so the benches, the rows and the drawn pa_cell's extraction are those of the sign-off, with pa_bias, pa_select and pa_driver from their schematics.

| Crossing | Process | vdd (V) | vddh (V) | Temperature (C) | Passives |
|---|---|---|---|---|---|
| ss_hot_bcs | ss | 1.4 | 2.85 | 105 | bcs |
| ff_cold_wcs | ff | 1.6 | 3.15 | -40 | wcs |
| ff_hot_low | ff | 1.4 | 2.85 | 105 | bcs |
| ss_cold_high | ss | 1.6 | 3.05 | -40 | wcs |
| ss_hot_vddh_high | ss | 1.4 | 3.15 | 105 | wcs |
| ff_cold_vddh_low | ff | 1.6 | 3.05 | -40 | bcs |

## Results

The figures below are from one `make -j6 crossings` run on the circuits of commit cab2546, with the class-AB cap, the level independent of vddh and the interstage's series caps in. The states and vddh-late benches drive +6 dBm, as in the sign-off.

| Figure | ss_hot_bcs | ff_cold_wcs | ff_hot_low | ss_cold_high | ss_hot_vddh_high | ff_cold_vddh_low | Limit |
|---|---|---|---|---|---|---|---|
| Output P1dB, all on (dBm) | 16.52 | 17.13 | 16.04 | 18.53 | 16.27 | 17.65 | at least 16 |
| Drain efficiency at P1dB (%) | 27.2 | 28.5 | 26.7 | 32.9 | 26.2 | 30.9 | at least 20 |
| Drain minimum at P1dB (V) | 0.51 | 0.59 | 0.54 | 0.43 | 0.53 | 0.53 |  |
| Output drift of the top level, 10-19 to 31-40 ns (dB) | 0.016 | 0.019 | 0.017 | 0.016 | 0.021 | 0.013 | within 0.1 (plan) |
| Largest sg13_lv Vds, compress (V) | 1.192 | 0.998 | 1.074 | 1.110 | 1.129 | 1.087 | at most 1.3 |
| Largest sg13_hv Vds, compress (V) | 2.869 | 3.159 | 2.865 | 3.063 | 3.165 | 3.062 | at most 3.3 |
| Smallest state step (dB) | 1.65 | 1.47 | 1.74 | 1.71 | 1.52 | 1.71 | at least 1 |
| Largest sg13_lv Vds, states (V) | 1.288 | 1.048 | 1.141 | 1.220 | 1.198 | 1.171 | at most 1.3 |
| Largest sg13_hv Vds, states (V) | 2.946 | 3.260 | 2.945 | 3.160 | 3.265 | 3.152 | at most 3.3 |
| On cells' vcas against the level of the state, largest (mV) | 37 | 23 | 19 | 18 | 23 | 14 | at most 30 (plan) |
| Gain, state 1 (dB) | 15.15 | 17.92 | 15.87 | 16.57 | 13.76 | 20.84 | at least 13 |
| S11, worst state (dB) | -10.9 | -21.5 | -12.9 | -15.6 | -15.1 | -12.3 | |
| Rollett K, lowest | 33.6 | 10.0 | 21.9 | 11.4 | 19.0 | 6.8 | above 1 |
| Idle current per side, state 4 (mA) | 3.89 | 2.85 | 3.98 | 2.51 | 3.70 | 3.68 | at most 4.16 (1.1 times tt, plan) |
| Idle current per side, state 1 (mA) | 4.05 | 2.85 | 4.14 | 2.52 | 3.72 | 3.74 | at most 4.16 (plan) |
| Quiescent power (mW) | 93.3 | 85.2 | 94.3 | 82.7 | 83.8 | 105.4 | 100 at tt only |
| High level, vcas_ref (V) | 1.732 | 1.323 | 1.480 | 1.588 | 1.687 | 1.370 |  |
| vcas loop gain at 1 kHz (dB) | 1.9 | 47.4 | 40.9 | 44.7 | 40.8 | 46.4 |  |
| vcas loop phase margin (deg) | none read (no loop gain) | 84 | 87 | 85 | 87 | 84 | at least 45 |
| Bias start-up, both references (ns) | 236 | 155 | 175 | 402 | 320 | 89 | at most 2000 |
| Switch on resistance (ohm) | 9.25 | 3.56 | 6.54 | 6.49 | 5.88 | 4.21 | at most 10 |

P1dB holds 16 dBm at every crossing now. In the second cut it missed at three of them: 15.50 dBm at ss_hot_bcs and 14.65 dBm at ff_hot_low, where the cells idled at 4.9 and 5.8 mA a side in class A, and 15.84 dBm at ff_cold_wcs, where a 1.26 V level set a 0.73 V drain minimum. The cap (doc/bias.md, class-AB cap) holds the hot cells at 3.9 to 4.0 mA a side, and the level at ff_cold_wcs is now 1.32 V. At ss_hot with vddh at 3.15 V the level is within 6 mV of the locked ss_hot corner's, where the second cut lost 58 mV and P1dB fell to 15.91 dBm. The smallest state step, 0.88 dB at ff_cold_wcs in the second cut, is now 1.47 dB, and the sg13_lv midpoints of the states run stay under 1.3 V at every crossing (1.47 and 1.45 V at the two hot crossings in the second cut).

Two crossings are outside the plan's budgets, though inside the specification's limits. At ss_hot_bcs the cascode-gate loop asks for more than its OTA can give from a 2.85 V vddh: the level stops at 1.732 V with 1.9 dB of loop gain left, so the phase margin cannot be read, and the loop no longer trims its level there. Without that trim each on cell's vcas strays up to 37 mV from its level in the dwells of the states run there, against the plan's 30 mV (at most 23 mV at the other crossings), and the sg13_lv midpoints of states 3 and 4 reach 1.288 V, over the plan's 1.25 V. State-1 gain at ss_hot_vddh_high is 13.76 dB, over the locked 13 dB but under the plan's 14 dB, because the cap and the lower level there leave the cells at 3.72 mA a side in state 1. At ff_cold_wcs the states post reads the leaving cell's bias as gone 6.3 ns before its switch has closed on the step down from state 3, because the drop pulse takes every vcas under the post's 1.0 V threshold for 1.5 ns; the cell's vcas leaves the low level 14.9 ns after its switch gate has passed vdd + 1.2 V (Design notes, cascode-gate level without vddh).

The quiescent row holds at tt alone, so the power at the crossings is for information.

### States with the sensed switch opening

The states bench was run again at the six crossings on the circuits of commit 345ce73, where the switch opens on the sensed follower current and the dwells are 30 ns (`signoff sim crossings/crossings.toml states`, extracted pa_cell). The other rows above were not run again.

| Figure | ss_hot_bcs | ff_cold_wcs | ff_hot_low | ss_cold_high | ss_hot_vddh_high | ff_cold_vddh_low | Limit |
|---|---|---|---|---|---|---|---|
| Slowest step up, enable edge to output within 0.5 dB (ns) | 18.3 | 10.0 | 13.9 | 12.0 | 20.4 | 8.8 | at most 25 (project row) |
| Slowest step down (ns) | 20.5 | 11.1 | 13.8 | 16.3 | 17.2 | 9.5 | at most 25 (project row) |
| vcas against vcas_ref when a switch opens, largest (mV) | 15 | 19 | 33 | 17 | 7 | 13 | at most 50 (project row) |
| Switch edges beyond the joining or leaving cell's own | 0 | 0 | 0 | 0 | 0 | 0 | none |
| Smallest state step (dB) | 1.80 | 1.46 | 1.75 | 1.75 | 1.62 | 1.72 | at least 1 |
| Largest sg13_lv Vds, states (V) | 1.294 | 1.033 | 1.144 | 1.216 | 1.198 | 1.157 | at most 1.3 |
| Largest sg13_hv Vds, states (V) | 2.945 | 3.260 | 2.944 | 3.189 | 3.239 | 3.171 | at most 3.3 |
| On cells' vcas against the level of the state, largest (mV) | 41 | 25 | 22 | 18 | 23 | 16 | at most 30 (plan) |

Every step settles within 20.5 ns (ss_hot_bcs), inside the 25 ns of the plan and before each dwell's reading window opens. At ss_hot_bcs the sg13_lv midpoints of states 3 and 4 reach 1.294 V and the on cells' vcas strays 41 mV from its level (1.288 V and 37 mV in the run above). Both stay outside the plan's budgets there because the cascode-gate loop has no gain left (above).

## vddh arriving late

Bench benches/vddh_late.sp, at tt: vdd, vddpa and the enables of cells 1 and 2 ramp up in 100 ns with the RF drive of the states bench on, and vddh starts its own 100 ns ramp 1 us later. Until vddh is up no follower has a supply, so every cascode gate stays at 0 V, no cell conducts and no switch closes.

| Figure | Value | Limit |
|---|---|---|
| Largest sg13_lv Vds over the 1.4 us run (V) | 1.637 (missed), the cap reference's start-up sense device XMs2 | at most 1.3 |
| Largest sg13_hv Vds over the 1.4 us run (V) | 3.011 | at most 3.3 |

This run was made on the circuits of cab2546 after the CI run, alone on the machine (`make build/crossings/tt-vddh_late.log`, extracted pa_cell). The sg13_lv figure is the cap reference's start-up sense device, whose drain sat at vdd until the reference ran, because it had no cascode. The core's start-up has one for the same reason. An sg13_hv cascode with its gate on vdd (XMs4) was added after this run. It leaves the quiescent and startup figures at tt, ss_cold and ff_hot as they were (quiescent power 95.618 mW at tt, the startup row 518 ns at ss_cold), but the vddh-late run was not repeated with it, because one run takes about 35 minutes of CPU. In the second cut the largest sg13_lv figure of this run was 1.31 V, the midpoint of an enabled cell once vddh is up, and no device of the switches, shifters or followers went past its limit while vddh was missing or ramping. The sg13_hv figure shows the same here.

## Not run

The crossings were not run with mismatch, and the band, backoff, driver and model benches were not run at them.
