# BAMCO

BAMCO is a segmented class-AB power amplifier for a 2.2 GHz radio transceiver on IHP SG13G2. An always-on driver feeds four identical pseudodifferential cascode cells. Each cell drives the centre-tapped primary of its own transformer, and the four secondaries are stacked in series with a cap_cmim capacitor and two 1 nH bond wires into the 50 ohm load. Output power steps with the number of cells that are on. An off cell's primary is shorted by an sg13_hv switch, so that the combiner keeps its efficiency in back-off.

```
                ┌──────────┐ iref_drv, iref1..4
                │ pa_bias  │──────────────┬─────────────────┐
                └──────────┘              │                 │
 rf_inp ──┐   ┌───────────┐  drv_p/drv_n  │ ┌────────────┐  │ out1_p/n ┌────────────────────┐
 rf_inn ──┴──►│ pa_driver │──────┬────────┴►│ pa_cell #1 │──┼─────────►│ pa_combiner        │   1 nH
              │ (always   │      ├─────────►│ pa_cell #2 │──┼─────────►│ 4 T-model          ├──/\/\──► rf_out ── 50 ohm
              │   on)     │      ├─────────►│ pa_cell #3 │◄─┘ ───────►│ transformers,      │
              └───────────┘      └─────────►│ pa_cell #4 │───────────►│ secondaries in     ├──/\/\──► board ground
                                            └────────────┘            │ series, cap_cmim,  │   1 nH
                          en1..en4, vddh ──────────┘                  │ taps at vddpa      │
                                                                      └────────────────────┘
```

This is the first cut. Every block exists as transistors and the amplifier steps through its states at the typical corner, but several rows of the specification are not met yet. They are listed, with their best figures, in signoff/pending.

## Results

The table is spec/table.md of `signoff run signoff/bamco.toml` on the schematic netlists of this revision (no layout is extracted yet), worst case over the five locked corners. Its last line was SIGNOFF OPEN: every row that fails is listed in signoff/pending. doc/datasheet.md gives the figures corner by corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Output P1dB, all segments on, 2.2 GHz, 50 ohm | at least 16 dBm | 10.283 dBm | ss_hot | missed on the schematic |
| Drain efficiency at P1dB, all segments on | at least 20 % | 14.061 % | ss_hot | missed on the schematic |
| Largest drain-source voltage of any sg13_lv device over the compression run | at most 1.3 V | 1.3815 V | ff_cold | missed on the schematic |
| Largest drain-source voltage of any sg13_hv device or off switch over the compression run | at most 3.3 V | 3.2019 V | ff_cold | met on the schematic |
| Largest drain-source voltage of any sg13_lv device while the states are stepped up and down | at most 1.3 V | 1.5911 V | ff_cold | missed on the schematic |
| Largest drain-source voltage of any sg13_hv device or off switch while the states are stepped up and down | at most 3.3 V | 3.3191 V | ff_cold | missed on the schematic |
| Output P1dB at typical, stretch goal | at least 19 dBm | 15.299 dBm | tt | missed on the schematic (stretch) |
| AM-PM at P1dB, all segments on, stretch goal | at most 8 deg | 7.9189 deg | ss_cold | met on the schematic (stretch) |
| Drain efficiency of one segment at its P1dB over that of four segments at the same output | at least 1.5 | 2.1956 | ss_cold | met on the schematic |
| Saturated output at fixed drive at 1.8 and 2.5 GHz against 2.2 GHz, all segments on | at most 1 dB | 1.6761 dB | ss_cold | missed on the schematic |
| Small-signal gain at 2.2 GHz, lowest over states 1 to 4 | at least 13 dB | 3.5191 dB | ss_cold | missed on the schematic |
| Rollett K, lowest over 0.1 to 10 GHz and states 1 to 4 (must exceed 1) | at least 1 | 32.996 | ff_cold | met on the schematic |
| Rollett delta magnitude, highest over 0.1 to 10 GHz and states 1 to 4 (must stay below 1) | at most 1 | 0.9894 | ff_hot | met on the schematic |
| Quiescent supply power, all segments on, from a transient | at most 100 mW | 94.058 mW | tt | met on the schematic |
| Time from the end of a supply ramp until the bias reference is within 5% of its final value | at most 2000 ns | 58.333 ns | ss_cold | met on the schematic |
| Smallest output step between adjacent states, stepping up and down in one run, typical corner | at least 1 dB | 1.2892 dB | tt | met on the schematic |
| Smallest output step between adjacent states, stepping up and down in one run | at least 1 dB | 0.81186 dB | ss_cold | missed on the schematic |
| Largest DC current split between the two halves of a cell, mismatch samples (reported; the specification sets no limit) | no limit | 1.5317 % | tt sample 1 | measured on the schematic (stretch) |
| Second harmonic at the output near P1dB, mismatch samples (reported; the specification sets no limit) | no limit | -60.592 dBc | tt sample 1 | measured on the schematic (stretch) |
| Largest per-state output power difference between the model and the transistors | at most 1 dB | not measured | | not measured |
| Driver output swing per side at its own 1 dB compression, loaded by the four cells | at least 0.45 V | 0.28311 V | ss_hot | missed on the schematic |
| Differential on resistance of the shorting switch of an off cell, vddh = vdd + 1.45 V at ss | at most 10 ohm | 9.2663 ohm | ss_hot | met on the schematic |

## Running it

The project needs `signoff`, the sign-off tool, on the PATH, together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Set-up and the whole sign-off (every configuration in signoff/, at every corner):

    bash .ci/run

Set-up and the tests:

    make test

`.ci/run` installs what is missing (make, patch and git from Debian, numpy and pytest from PyPI), regenerates the device tables, the combiner values and the probe list and checks them against the committed copies, runs the tests and then `signoff run` on each configuration. While designing, one bench at one corner is run with `signoff sim signoff/bamco.toml BENCH --corner tt`.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | One block a file: pa_bias, pa_driver, pa_cell, pa_combiner (with its generated values), bamco_pa (top level) |
| benches/ | ngspice testbenches, their shared fixture and the generated probe list |
| bamco/ | Python: device tables, combiner analysis, measurements, bench post-processing |
| tables/ | gm/ID, current density and fT of the kit's devices, generated by `python3 -m bamco.devices --write` |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | Tests, with their inputs in tests/cases and planted faults in tests/faults |
| doc/ | Design notes, design review, combiner and bias pages |

## Run time

CPU time of each bench at tt, measured with `time signoff sim signoff/bamco.toml BENCH --corner tt` on the schematic (the other corners take about the same):

| Bench | What it runs | CPU (s) |
|---|---|---|
| compress | AC, then six 40 ns transients, all on | 183 |
| backoff | eight 40 ns transients, one segment and then four | 228 |
| band | three 40 ns transients at 1.8, 2.2 and 2.5 GHz | 103 |
| states | one 280 ns transient, states 1, 2, 3, 4, 3, 2, 1 | 225 |
| driver | six 40 ns transients | 173 |
| smallsig | AC, 0.1 to 10 GHz, forward and reverse in four states | 10 |
| quiescent | 1.5 us transient from a supply ramp | 8 |
| startup | operating point and a 3 us transient from a supply ramp | 8 |
| cell | operating point and AC of one cell | 3 |
| mismatch | ten fixed-seed samples of one 40 ns transient (tt only) | 334 |

`bash .ci/run` on a clean clone took 11.2 minutes of wall time and 75 core-minutes on this 8-core machine, nearly all of it in the spec check of `signoff run signoff/bamco.toml`.
