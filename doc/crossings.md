# Crossing runs

The locked corners pair slow process with low supply, low vddh and wcs passives, and fast process with high supply, high vddh and bcs passives. The specification's ranges also allow the crossings below, so each block's shortest bench is run once at each of them, together with compress and states for the cells' knee and the stress, band, vcas_loop for the cascode-gate level, and one run with vddh arriving late. The last two crossings move vddh away from the value of the locked corner of the same process, to 3.15 V at ss_hot and to 3.05 V at ff_cold, the lowest that vdd = 1.6 V allows.

They run outside CI, with `make -j8 crossings`, which writes one log a run to build/crossings/. The configuration is crossings/crossings.toml, which includes signoff/bamco.toml, so the benches, the rows and the drawn pa_cell's extraction are those of the sign-off, with pa_bias, pa_select and pa_driver from their schematics.

| Crossing | Process | vdd (V) | vddh (V) | Temperature (C) | Passives |
|---|---|---|---|---|---|
| ss_hot_bcs | ss | 1.4 | 2.85 | 105 | bcs |
| ff_cold_wcs | ff | 1.6 | 3.15 | -40 | wcs |
| ff_hot_low | ff | 1.4 | 2.85 | 105 | bcs |
| ss_cold_high | ss | 1.6 | 3.05 | -40 | wcs |
| ss_hot_vddh_high | ss | 1.4 | 3.15 | 105 | wcs |
| ff_cold_vddh_low | ff | 1.6 | 3.05 | -40 | bcs |

## Results

The figures below are from one crossing run on the circuits of commit 8bf1ad0 (extracted pa_cell), the targets of `make crossings` without the vddh-late run, made at nice 19 while the clean-clone CI run of the same commit shared the machine. The states and band benches drive +10 dBm, as in the sign-off, and each band run is 40 ns long with a step limit of 1/128 of its period, read over its last 10 ns.

| Figure | ss_hot_bcs | ff_cold_wcs | ff_hot_low | ss_cold_high | ss_hot_vddh_high | ff_cold_vddh_low | Limit |
|---|---|---|---|---|---|---|---|
| Output P1dB, all on (dBm) | 18.71 | 20.05 | 18.50 | 20.65 | 18.44 | 20.58 | at least 16 |
| Drain efficiency at P1dB (%) | 37.6 | 40.3 | 37.7 | 42.2 | 36.1 | 43.0 | at least 20 |
| Drain minimum at P1dB (V) | 0.32 | 0.27 | 0.31 | 0.21 | 0.34 | 0.20 |  |
| AM-PM at P1dB (deg) | 3.41 | 9.15 | 3.42 | 8.79 | 4.54 | 9.27 | at most 8 (stretch) |
| Output drift of the top level, 10-19 to 31-40 ns (dB) | 0.024 | 0.013 | 0.019 | 0.018 | 0.025 | 0.011 | within 0.1 (plan) |
| Largest sg13_lv Vds, compress (V) | 0.948 | 0.842 | 0.862 | 0.848 | 0.909 | 0.824 | at most 1.3 |
| Largest sg13_hv Vds, compress (V) | 2.861 | 3.155 | 2.859 | 3.058 | 3.159 | 3.057 | at most 3.3 |
| Band, larger deviation at 1.8 or 2.5 GHz (dB) | 0.940 | 0.797 | 0.697 | 0.506 | 0.828 | 0.648 | at most 1 |
| Largest sg13_lv Vds, band runs (V) | 0.958 | 0.843 | 0.869 | 0.865 | 0.922 | 0.824 | at most 1.3 (project row) |
| Largest sg13_hv Vds, band runs (V) | 2.862 | 3.157 | 2.859 | 3.058 | 3.159 | 3.058 | at most 3.3 (project row) |
| Smallest state step (dB) | 1.65 | 1.52 | 1.67 | 1.71 | 1.45 | 1.83 | at least 1 |
| Largest sg13_lv Vds, states (V) | 0.986 | 0.886 | 0.879 | 0.843 | 0.905 | 0.858 | at most 1.3 |
| Largest sg13_hv Vds, states (V) | 3.145 | 3.260 | 2.944 | 3.188 | 3.255 | 3.171 | at most 3.3 |
| Slowest step up, enable edge to output within 0.5 dB (ns) | 19.2 | 10.5 | 14.5 | 12.5 | 21.2 | 9.1 | at most 25 (project row) |
| Slowest step down (ns) | 18.8 | 14.9 | 12.1 | 14.5 | 16.6 | 8.6 | at most 25 (project row) |
| vcas against vcas_ref when a switch opens, largest (mV) | 21 | 22 | 14 | 31 | 23 | 15 | at most 50 (project row) |
| Switch edges beyond the joining or leaving cell's own | 0 | 0 | 0 | 0 | 0 | 0 | none |
| On cells' vcas against the level of the state, largest (mV) | 79 | 50 | 40 | 39 | 53 | 38 | at most 30 (plan) |
| Gain, state 1 (dB) | 14.89 | 16.89 | 15.33 | 15.78 | 13.43 | 19.60 | at least 13 |
| S11, state 1 (dB) | -10.8 | -22.8 | -12.8 | -15.8 | -15.1 | -12.5 |  |
| Rollett K, lowest | 93.0 | 26.5 | 61.6 | 28.0 | 45.6 | 36.5 | above 1 |
| Idle current per side, state 4 (mA) | 3.64 | 2.61 | 3.69 | 2.29 | 3.41 | 3.39 | at most 3.82 (1.1 times tt, plan) |
| Idle current per side, state 1 (mA) | 3.43 | 2.27 | 3.49 | 2.04 | 3.08 | 3.06 | at most 3.82 (plan) |
| Quiescent power (mW) | 90.3 | 81.9 | 90.8 | 79.6 | 80.3 | 101.4 | 100 at tt only |
| High level, vcas_ref (V) | 1.627 | 1.218 | 1.369 | 1.463 | 1.562 | 1.262 |  |
| vcas loop gain at 1 kHz (dB) | 27.9 | 47.9 | 42.2 | 46.0 | 42.4 | 47.0 |  |
| vcas loop phase margin (deg) | 89 | 84 | 87 | 85 | 87 | 85 | at least 45 |
| Bias start-up, both references (ns) | 223 | 127 | 165 | 374 | 297 | 50 | at most 2000 |
| vcas_ref start-up (ns) | 536 | 417 | 328 | 839 | 759 | 218 | at most 2000 |
| Switch on resistance (ohm) | 9.28 | 3.56 | 6.55 | 6.50 | 5.89 | 4.21 | at most 10 |

Every locked row holds at every crossing, and so do the project rows run here. The band is closest to its limit at ss_hot_bcs (0.940 dB), where 1.8 GHz is the low edge (18.77, 19.71 and 19.13 dBm at 1.8, 2.2 and 2.5 GHz); before the output capacitor was made 3% larger it read 1.005 dB there in runs of the same length (Design notes, band runs that settle). At the wcs crossings 2.5 GHz is the low edge (0.828 dB at ss_hot_vddh_high). The largest sg13_hv figure of the states run is 3.260 V at ff_cold_wcs. At ss_hot_bcs the cascode-gate loop has 27.9 dB of gain left. State-1 gain at ss_hot_vddh_high is 13.43 dB, over the locked 13 dB but under the plan's 14 dB.

Outside the plan's budgets but inside the specification's limits: each on cell's vcas strays up to 79 mV (ss_hot_bcs) from the level of its state in the dwells of the states run, against the plan's 30 mV, and AM-PM at P1dB, a stretch row, is missed (stretch) at the cold crossings, 8.79 to 9.27 deg. The stretch row on P1dB, which the specification sets at typical, is printed here too and reads 18.44 to 18.71 dBm at ss_hot_bcs, ff_hot_low and ss_hot_vddh_high.

The quiescent row holds at tt alone, so the power at the crossings is for information.

## vddh arriving late

Bench benches/vddh_late.sp, at tt: vdd, vddpa and the enables of cells 1 and 2 ramp up in 100 ns with the RF drive of the states bench on, and vddh starts its own 100 ns ramp 1 us later. Until vddh is up no follower has a supply, so every cascode gate stays at 0 V, no cell conducts and no switch closes.

| Figure | Value | Limit |
|---|---|---|
| Largest sg13_lv Vds over the 1.4 us run (V) | 5.36 (missed), the cap reference's start-up sense device XMs2 | at most 1.3 |
| Largest sg13_hv Vds over the 1.4 us run (V) | 4.22 (missed), XMs4, the cascode above XMs2 | at most 3.3 |

This run was made on the circuits of 6f3182e in the crossing run of that commit, at +10 dBm, and was not made again on 8bf1ad0, which changed the output capacitor since (`make build/crossings/tt-vddh_late.log`, extracted pa_cell). XMs4 was added to take the start-up sense device's drain off vdd. With vddh missing the node between the two floats, and XMs2's long gate kicks it up as the reference starts, so both devices go past their limits. It stands in signoff/pending with its attempts. The post prints the worst device of each class only, so the other devices of this run are not reported here.

## Not run

The crossings were not run with mismatch, the vddh-late run was not made again on 8bf1ad0, and the backoff, driver and model benches were not run at them, so the project rows on one segment at its P1dB and on state 1 at -5 dBm were not run there. State 1 at +10 dBm is in the states run.
