# BAMCO

BAMCO is a segmented class-AB power amplifier for a 2.2 GHz radio transceiver on IHP SG13G2. An input L-match and an always-on, resistively fed driver feed four identical pseudodifferential cascode cells through series caps and a shunt-inductor interstage, whose fifth coil holds the driver's common-mode step off the cell gates. Each cell drives the centre-tapped primary of its own transformer, and the four secondaries are stacked in series with a cap_cmim capacitor and two 1 nH bond wires into the 50 ohm load. Output power steps with the number of cells that are on. An off cell's primary is shorted by an sg13_hv switch, so that the combiner keeps its efficiency in back-off. The bias caps the cells' idle current at the hot corners with a reference made of MOS devices alone, and sets the cascode-gate level from nodes that follow neither supply. A joining cell's switch opens once a sense of its own cascode-gate follower's current shows the gate settled, and that sense sets a latch that only the cell's falling enable clears, so every step between adjacent states settles within 20.7 ns at the locked corners and 21.2 ns at the crossings (states bench). A jump across two or more states, which the enable pins allow, is slower, and the benches do not run it.

```
            ┌──────────┐ iref_drv, iref1..4, vcas_gate
            │ pa_bias  │────────────────────────┬─────────────────┐
            └──────────┘                        │                 │
 rf_inp ─┐ ┌──────────┐ ┌───────────┐ drv_p/n   │ ┌────────────┐  │ out1..4 ┌──────────────┐
 rf_inn ─┴►│ pa_input │►│ pa_driver │──────────►│ │ pa_cell #1 │──┼────────►│ pa_combiner  │ 1 nH
           │ _match   │ │ rppd-fed, │ pa_inter- └►│ pa_cell #2 │  │         │ 4 T-models,  ├─/\/\─► rf_out
           └──────────┘ │ always on │ stage at    │ pa_cell #3 │◄─┘         │ series       │
                        └───────────┘ the gates ─►│ pa_cell #4 │───────────►│ secondaries  ├─/\/\─► ground
                                                  └────────────┘            │ taps: vddpa  │ 1 nH
                                  en1..en4, vddh ───────┘                   └──────────────┘
```

pa_cell is drawn (layout/pa_cell.py) and every whole-amplifier bench simulates its extraction, with each set of equal parallel fingers written as one instance with m and the finger's own geometry (bamco/extraction.py), which the tests hold to Magic's unmerged netlist. The other blocks are schematics, with estimated inductors and wires. The Python model (bamco/model.py, doc/model.md) combines the combiner's Z-parameters with cell and driver curves that its bench fits from block decks at each corner, and carries the noise floor, the 1.6 to 2.7 GHz sweep and the state transfer. Rows that are not met are listed with their best figures in signoff/pending.

## Results

The table is spec/table.md of `signoff run signoff/bamco.toml` in the clean-clone run of `bash .ci/run` at commit 8bf1ad0, worst case over the five locked corners, run with an empty HOME and only the distribution's python3 on the PATH. pa_cell is simulated from its extraction inside the whole amplifier, with its equal fingers grouped as m instances, and pa_bias, pa_select, pa_driver and the passive blocks from their schematics. signoff's status column reads "on the schematic" for these rows although pa_cell in them is its extraction; its notes list pa_bias, pa_select and pa_driver as the blocks simulated from their netlists. The model row compares the model with those same transistor runs. The run ended SIGNOFF OPEN: the one row that fails, driver_swing, is listed in signoff/pending, together with the plan's budgets that this revision still misses (14 dB of state-1 gain at ss_hot, 30 mV of vcas stray in the dwells, 25 s of CPU per transient and 130 core-minutes for CI), the floating start-up node found with vddh arriving late and the band on pa_cell's schematic netlist. The stretch row on AM-PM is missed at ff_cold (9.27 deg, taken from the lowest drive level, 14 dB under the input that the small-signal gain predicts for compression). The driver_swing row reads 2.2 GHz alone; the band edges are in doc/driver_band.md. doc/datasheet.md gives the figures corner by corner and per state, and doc/crossings.md the crossings of the specification's ranges.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Output P1dB, all segments on, 2.2 GHz, 50 ohm | at least 16 dBm | 18.434 dBm | ss_hot | met |
| Drain efficiency at P1dB, all segments on | at least 20 % | 36.13 % | ss_hot | met |
| Largest drain-source voltage of any sg13_lv device over the compression run | at most 1.3 V | 0.94987 V | ff_hot | met |
| Largest drain-source voltage of any sg13_hv device or off switch over the compression run | at most 3.3 V | 3.1593 V | ff_hot | met |
| Largest drain-source voltage of any sg13_lv device while the states are stepped up and down | at most 1.3 V | 0.99096 V | ff_hot | met |
| Largest drain-source voltage of any sg13_hv device or off switch while the states are stepped up and down | at most 3.3 V | 3.2713 V | ff_cold | met |
| Output P1dB at typical, stretch goal | at least 19 dBm | 19.73 dBm | tt | met (stretch) |
| AM-PM at P1dB, all segments on, stretch goal | at most 8 deg | 9.2673 deg | ff_cold | missed (stretch) |
| Drain efficiency of one segment at its P1dB over that of four segments at the same output | at least 1.5 | 1.9376 | ss_cold | met |
| Saturated output at fixed drive at 1.8 and 2.5 GHz against 2.2 GHz, all segments on | at most 1 dB | 0.82766 dB | ss_hot | met |
| Small-signal gain at 2.2 GHz, lowest over states 1 to 4 | at least 13 dB | 13.54 dB | ss_hot | met |
| Rollett K, lowest over 0.1 to 10 GHz and states 1 to 4 (must exceed 1) | at least 1 | 33.282 | ss_cold | met |
| Rollett delta magnitude, highest over 0.1 to 10 GHz and states 1 to 4 (must stay below 1) | at most 1 | 0.9996 | ff_hot | met |
| Quiescent supply power, all segments on, from a transient | at most 100 mW | 91.666 mW | tt | met |
| Time from the end of a supply ramp until the bias reference is within 5% of its final value | at most 2000 ns | 492.94 ns | ss_cold | met |
| Smallest output step between adjacent states, stepping up and down in one run, typical corner | at least 1 dB | 1.6943 dB | tt | met |
| Smallest output step between adjacent states, stepping up and down in one run | at least 1 dB | 1.4893 dB | ss_hot | met |
| Largest DC current split between the two halves of a cell, mismatch samples (reported; the specification sets no limit) | no limit | 0.82971 % | tt sample 1 | measured (stretch) |
| Second harmonic at the output near P1dB, mismatch samples (reported; the specification sets no limit) | no limit | -64.758 dBc | tt sample 1 | measured (stretch) |
| Largest per-state output power difference between the model and the transistors | at most 1 dB | 0.4976 dB | ss_cold | met |
| Driver output swing per side at its own 1 dB compression, loaded by the four cells | at least 0.45 V | 0.35869 V | ss_hot | missed |
| Differential on resistance of the shorting switch of an off cell, vddh = vdd + 1.45 V at ss | at most 10 ohm | 9.2764 ohm | ss_hot | met |
| Smallest drain-source voltage of a cell's reference mirror output, all segments on | at least 0.15 V | 0.87962 V | ss_cold | met |
| Phase margin of the cascode-gate loop that drives the cells' vcas followers | at least 45 deg | 84.485 deg | ff_cold | met |
| Phase margin of the loop that sets the driver's V/R reference current | at least 45 deg | 87.762 deg | ff_cold | met |
| Time from an enable edge until the output stays within 0.5 dB of the new state's output, every step up and down | at most 25 ns | 20.655 ns | ss_hot | met |
| Distance of a joining cell's vcas from vcas_ref when its switch gate falls through vddh/2 | at most 50 mV | 19.491 mV | ff_cold | met |
| Time from the end of a supply ramp until vcas_ref is within 2% of its final value | at most 2000 ns | 1010.2 ns | ss_cold | met |
| Largest drain-source voltage of any sg13_lv device over the band runs, all segments on at +10 dBm | at most 1.3 V | 0.94988 V | ff_hot | met |
| Largest drain-source voltage of any sg13_hv device or off switch over the band runs, all segments on at +10 dBm | at most 3.3 V | 3.1599 V | ff_hot | met |
| Largest drain-source voltage of any sg13_lv device with one segment on at its own P1dB | at most 1.3 V | 0.94977 V | ff_hot | met |
| Largest drain-source voltage of any sg13_hv device or off switch with one segment on at its own P1dB | at most 3.3 V | 3.1537 V | ff_hot | met |
| Largest drain-source voltage of any sg13_lv device in state 1 at -5 dBm, the model's drive | at most 1.3 V | 0.94978 V | ff_hot | met |
| Largest drain-source voltage of any sg13_hv device or off switch in state 1 at -5 dBm, the model's drive | at most 3.3 V | 3.1541 V | ff_hot | met |

`signoff run signoff/pa_cell.toml` on the drawn cell ended SIGNOFF PASS in the same run: no DRC error, an LVS match, 70,808 um2, the switch's on resistance at most 9.28 ohm (ss_hot) on the extraction, and both of its faults caught. Both faults of bamco.toml were caught too, each by the gain row at ss_hot: the driver's neutralization on the wrong side (12.70 dB) and the interstage coil ten times too small (-7.77 dB).

## Ports

The top level, bamco_pa, has the pins of the specification: rf_inp and rf_inn (100 ohm differential in), rf_out (50 ohm), en1 to en4 (segment enables, high is on), vdd, vddpa, vddh and vss. Inside it, pa_select and pa_bias set the cascode-gate level of the state and pa_cell, the drawn block, carries these ports, each labelled on metal in its layout:

| pa_cell port | Direction | Function |
|---|---|---|
| inp, inn | in | RF from the driver, to the input coupling caps |
| gp, gn, gbias | inout | common-source gates and their bias, to the interstage coil and its centre tap |
| outp, outn | inout | drains, to the transformer primary |
| en | in | segment enable, vdd logic |
| iref | in | reference current from pa_bias |
| vcas_gate | in | gate line of the vcas followers, from pa_bias |
| drop | in | pulse from pa_select that pulls vcas down on a step to the low level |
| open | out | the switch gate is sensed low, vdd logic, to pa_select |
| vdd, vddh, vss | supply | |

| pa_select port | Direction | Function |
|---|---|---|
| en1 .. en4, open1 .. open4 | in | enables and the cells' sensed switches |
| high_n, high_p | out | vddh logic to pa_bias, high_p at vddh with three or four cells on |
| drop | out | to every cell |
| vdd, vddh, vss | supply | |

pa_bias takes high_n and high_p from pa_select in addition to its ports of the second cut (doc/bias.md lists them all).

## Running it

The project needs `signoff`, the sign-off tool, on the PATH, together with ngspice 45, KLayout, Magic and Netgen, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Set-up and the whole sign-off (every configuration in signoff/, at every corner):

    bash .ci/run

Set-up and the tests:

    make test

`.ci/run` installs make, patch and git from Debian where they are missing. `make setup`, which every target that runs Python calls first, builds a virtual environment in .venv with the python3 found first on the PATH and installs numpy, pytest and gdstk into it from PyPI. Debian's own python3 refuses pip outside a virtual environment, and where its venv module is missing, set-up installs Debian's python3-venv first. A second `make setup` does nothing until requirements.txt changes. `.ci/run` then regenerates the device tables, the combiner values and the probe list and checks them against the committed copies, draws pa_cell and extracts it, runs the tests and then `signoff run` on each configuration.

Every target runs Python from .venv, and puts .venv/bin first on the PATH of `signoff`, whose benches call their post scripts and the model as `python3`. A bench run by hand needs the same PATH. While designing, one bench at one corner is run with:

    PATH=$PWD/.venv/bin:$PATH signoff sim signoff/bamco.toml BENCH --corner tt

Four targets run outside CI. `make -j8 crossings` runs each block's shortest bench, with compress, states and band, at the crossings of the specification's ranges that the locked corners leave out, and the run with vddh arriving late (results in doc/crossings.md). `make plots` draws the datasheet's plots from the last sign-off run. `make records` runs the model bench at tt and writes the model's records (doc/model_records.md and three plots in doc/plots), which are too long for CI. `make plots` and `make records` install matplotlib into .venv. `make driver_band` runs the driver bench at the band edges, 1.8 and 2.5 GHz, at tt (about 5 minutes of CPU a corner) and writes doc/driver_band.md. CI runs that bench at 2.2 GHz alone, which sets the row driver_swing.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | One block a file: pa_bias, pa_select, pa_input_match, pa_driver, pa_interstage, pa_cell, pa_combiner (with its generated values), bamco_pa (top level) |
| layout/ | pa_cell.py, the gdstk script that draws pa_cell |
| benches/ | ngspice testbenches, their shared fixture and the generated probe list; benches/model holds the decks that the model bench fills in and runs |
| bamco/ | Python: device tables, combiner analysis, the model (its equations in model.py, with its bench, fits and records beside it), measurements, bench post-processing, the merge of the extracted cell's fingers, the area estimate, the record of the driver at the band edges |
| tables/ | gm/ID, current density and fT of the kit's devices, generated by `python3 -m bamco.devices --write` |
| signoff/ | The configurations (bamco.toml, with the locked limits, and pa_cell.toml for the drawn cell) and the pending list |
| crossings/ | The configuration of the crossing runs and of the driver at the band edges |
| tests/ | Tests, with their inputs in tests/cases and planted faults in tests/faults |
| doc/ | Datasheet, design notes, design review, model, model records, bias, combiner, crossing and driver band pages |

## Run time

`bash .ci/run` on a clean clone of commit 8bf1ad0, with an empty HOME and only the distribution's python3 on the PATH, took 29.5 minutes of wall time and 192.0 core-minutes (user CPU) on this 8-core machine, while a crossing run (`make crossings`, at nice 19) shared the machine with it. The clean-clone run of 9be78bc, whose circuits, benches and checks are those of 8bf1ad0 (documents only changed), took 25.3 minutes and 168.2 core-minutes alone on the machine, and that of a55d859 (comments and documents changed since) 28.6 minutes and 192.1 core-minutes, also alone; both ended the same way and printed the same row figures. The wall time meets the specification's 30 minutes; the CPU misses the plan's 130 core-minutes and stands in signoff/pending (ci_time). Since the clean-clone run at 4a34587 (15.4 minutes, 96.9 core-minutes, alone), the benches simulate the drawn cell's fingers as extracted, which costs more per transient (transient_cpu), the band runs went from 22 to 40 ns with a step limit of 1/128 of the period (Design notes, band runs that settle), and the backoff bench runs once more for the stress of state 1.

Wall time of each bench in that run, summed over its five corners, from the times of each run's files (the benches run eight at a time, so this is close to their CPU):

| Bench | What it runs | Time (s) |
|---|---|---|
| states | operating points of states 1 and 4, then one 210 ns transient, states 1, 2, 3, 4, 3, 2, 1 | 2152 |
| backoff | six 40 ns transients of one segment, two 20 ns transients of four, and one of one segment at -5 dBm | 2038 |
| model | block decks (a cell's admittance, four cells at five levels of 9 ns, the driver per state at two levels of 6 ns), then the whole amplifier per state with .noise and a 16 ns transient | 1837 |
| band | three 40 ns transients at 1.8, 2.2 and 2.5 GHz | 1769 |
| compress | AC, then six 40 ns transients, all on | 1608 |
| driver | operating point, an AC and five 20 ns transients at 2.2 GHz | 677 |
| mismatch | one 40 ns transient a sample, ten fixed-seed samples at tt only | 461 |
| smallsig | AC, 0.1 to 10 GHz, forward and reverse in four states | 213 |
| vcas_loop | operating point, two loop-gain AC runs and a 3 us start-up transient of pa_bias with four pa_cells | 186 |
| quiescent | 2.3 us transient from a supply ramp, all on and then state 1 | 108 |
| startup | operating point and a 3 us transient from a supply ramp | 103 |
| cell | operating point and AC of one cell | 7 |
