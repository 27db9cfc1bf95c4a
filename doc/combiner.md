# Series transformer combiner

Each of the four cells drives the centre-tapped primary of its own transformer, and the four secondaries are stacked in series with a cap_cmim output capacitor and two 1 nH bond wires into the 50 ohm load. The transformers are lumped T-models with k = 0.75 and Q = 13 on both windings, because the PDK has no inductor model. When a cell is off, its shorting switch (about 8 ohm) closes across the primary, so that transformer adds little more than its leakage inductance to the secondary loop. The combiner lives in `circuits/pa_combiner.sp`, its values are generated into `circuits/pa_combiner_values.sp` by `python3 -m bamco.combiner --write circuits/pa_combiner_values.sp`, and `bamco/combiner.py` holds the analysis behind them.

## Sizing

We start from the Z-parameter analysis of Pye and Hella, "Analysis and Optimization of Transformer-Based Series Power Combining for Reconfigurable Power Amplifiers". With k = 0.75 and Q = 13 the mutual quality factor is Q_M = 95. The optimum normalized secondary reactance then gives L_S = 1.20 nH, and a capacitor that tunes out the whole loop would give 81.5% combiner efficiency with all cells on.

A loop tuned at 2.2 GHz has too narrow a band for the band row, so we stagger the tuning. The secondary loop (four secondaries, both bond wires and the output capacitor, primaries open) is placed between 1.65 and 1.75 GHz and the primary tank (winding, cell drains, off switch and tuning capacitor) between 2.3 and 2.8 GHz. For each candidate the script sweeps L_S from 0.6 to 1.0 times the optimum and the loop resonance across its range. L_P and the tuning capacitor then follow from a real load of 102 ohm differential per cell at 2.2 GHz, with all four cells on. We first used 110 ohm. In a run of four cells at ss_hot, driven at their gates, 102 ohm gave 0.4 dB more P1dB at the same drain knee, so the load sits near the low end of the plan's 100 to 120 ohm. Where the real-load solution puts the primary tank below 2.3 GHz, the tank is pulled up to 2.3 GHz and the load keeps a small inductive part. Of the candidates that hold the band goals, the one with the highest all-on efficiency at cap_typ is kept. The goals are at most 0.6 dB at cap_typ and at most 0.75 dB at cap_typ, cap_bcs and cap_wcs, for a voltage-limited and for a current-driven cell, with the load within 10% of real. The remaining 0.25 dB of the 1 dB band row is left to the cells and the driver.

The output capacitor is then made 3% larger than the search picks (SECONDARY_TRIM), which moves the secondary loop from 1.72 to 1.69 GHz at cap_typ and keeps every band goal above. With the cap_cmim corner at bcs the loop of the searched value resonated at 1.81 GHz, and in the whole amplifier at ss_hot with bcs passives the saturated output at 1.8 GHz fell 1.005 dB under 2.2 GHz (band bench). With the trim it falls 0.940 dB there (Design notes, band runs that settle). 3% keeps the plan's 77% of combiner efficiency at cap_typ; 4% would not.

A saturated cell is modelled as a fixed differential drain swing (a voltage source), so the saturated band depends only on the transformers and the secondary loop, and the primary tank has no effect on it. A class-AB cell below saturation is closer to a current source, and then the primary tank matters. The real cell sits between the two, which is why both are held to the band goal.

| Step | Equation (Pye and Hella) | Section |
|---|---|---|
| State factors K1, K2, K3 for unary or binary sources | (8) | III-A |
| Transformer Z-parameters from the T-model, Q_M = k^2 Q_P Q_S | (20), Table II | IV |
| Output power with series capacitor | (21) | IV |
| Combiner efficiency for any x_S and x_C | (22) | IV |
| Optimum x_S and efficiency without capacitor | (23), (24) | IV |
| Optimum x_S, x_C and efficiency with capacitor | (25), (26), (27) | IV |

The closed forms assume open off primaries and current-source cells. Our combiner shorts the off primaries, loads each primary with its tank and has bond wires, so the figures below come from a network solve of the whole combiner (one port equation per primary, the four windings and the loop current). With open off primaries, ideal current drive and no tank, the solve reproduces equations (21) and (22) to 1e-9 in every unary state and for binary sources (`tests/test_combiner.py`).

## Values

| Item | Value |
|---|---|
| L_P (whole primary) | 4.313 nH, R_P = 4.586 ohm |
| Primary halves | 1.438 nH each, coupled with 0.5 |
| L_S | 0.936 nH, R_S = 0.995 ohm |
| Coupling, whole primary to secondary | 0.75 (0.6495 from each half) |
| Bond wires | 1 nH and 0.15 ohm each |
| C_out | 1.536 pF, cap_cmim w = l = 31.95 um |
| C_tune (per primary) | 0.695 pF, cap_cmim w = l = 21.47 um |
| Cell drain capacitance | 0.33 pF per side to ground, with 30 fF of strap |
| Off switch | 0.25 pF open, 8 ohm closed |

The series resistances are fixed, set for Q = 13 at 2.2 GHz. Both capacitors fit in one cap_cmim device (the DRC deck allows 1.14 um minimum width and 5625 um2 per device). The cap_cmim model has 1.5 fF/um2 of area capacitance, scaled by 0.9 at cap_bcs and 1.1 at cap_wcs, plus 0.04 fF/um of perimeter, which the corners leave alone.

Each primary is two coupled halves around the centre tap. With a coupling of 0.5 between the halves, the common mode sees 0.78 nH from each drain to vddpa (0.39 nH from the tap to both drains together) and no coupling to the secondary. The even-mode stability of the cells has to be checked with that inductance.

The cell and switch capacitances sit together at the top of `bamco/combiner.py`. They come from the cell testbench (`signoff sim signoff/bamco.toml cell --corner tt`), which read 409 fF across the drains of an enabled first-cut pa_cell with its switch open. That figure is split into 0.30 pF per side for the cascode drains, plus 30 fF of strap, and 0.25 pF for the switch. The drawn cell reads 569 fF there (extraction, tt, cell bench at 8bf1ad0), and the values have not been sized again for it. The extra 160 fF across the drains lowers the primary tank from 2.30 to about 2.16 GHz, which the transistor runs include and the script does not.

## Results

`python3 -m bamco.combiner` at 2.2 GHz. The load is per cell and differential. The saturated output is for a 1.9 V differential drain swing per cell. Band is the larger deviation of 1.8 and 2.5 GHz from 2.2 GHz, with voltage-limited (V) and current-driven (I) cells.

| Corner | Cells on | Load (ohm) | Efficiency | Saturated output | Band V | Band I |
|---|---|---|---|---|---|---|
| cap_typ | 4 | 101.6 + j5.4 | 77.0% | 17.37 dBm | 0.34 dB | 0.59 dB |
| cap_typ | 3 | 130.7 + j13.0 | 72.3% | 14.73 dBm | | |
| cap_typ | 2 | 179.1 + j31.8 | 65.3% | 11.06 dBm | | |
| cap_typ | 1 | 268.9 + j93.4 | 51.6% | 4.90 dBm | | |
| cap_bcs | 4 | 102.4 + j7.4 | 78.0% | 17.38 dBm | 0.65 dB | 0.54 dB |
| cap_bcs | 1 | 225.8 + j132.3 | 52.1% | 4.92 dBm | | |
| cap_wcs | 4 | 102.1 + j2.2 | 76.1% | 17.31 dBm | 0.41 dB | 0.67 dB |
| cap_wcs | 1 | 298.8 + j30.8 | 51.0% | 4.84 dBm | | |

The secondary loop resonates at 1.69 GHz (1.79 GHz at cap_bcs, 1.62 GHz at cap_wcs) and the primary tank at 2.30 GHz (2.38 and 2.23 GHz). `--sweep` prints output power and efficiency from 1.6 to 2.7 GHz for every state and corner.

Stagger tuning costs about 3 points of efficiency, because the same combiner with its loop tuned to 2.2 GHz gives 80.4%. At cap_wcs the all-on efficiency is 76.1%, below the 77% budget line. Over the whole search grid, before the trim, the best cap_wcs figure was 76.9%, so within the stagger ranges the budget holds at cap_typ and cap_bcs only. The cost in output power is under 0.05 dB.

In back-off the load of the remaining cells rises and turns inductive, up to about 270 + j93 ohm with one cell on. A cell that is limited by its voltage swing therefore delivers less power there. Efficiency with one cell on is 52%, nearly the same as with open off primaries, because most of the loss comes from the uneven drive (K3 = 0.25) and the detuned loop, not from the switches. The current-driven band in states 1 to 3 is wide (up to 7.5 dB), but the band row is for all cells on.

## Testbench

`benches/combiner.sp` includes the combiner and drives it with stand-ins for the cells: an AC current source with the drain and switch capacitances for an on cell, an 8 ohm resistor with the drain capacitance for an off cell, and an AC voltage source for the saturated band. The stand-ins take their values from the same generated file, so they always match the sizing. The configuration lists this bench, but no row uses it, so `signoff run` does not run it. It prints the figures below from one AC sweep.

    cd /work/main && signoff sim signoff/bamco.toml combiner --corner tt

| Figure | Script, cap_typ | tt | Script, cap_bcs | ff_hot | Script, cap_wcs | ss_hot |
|---|---|---|---|---|---|---|
| load_re_ohm | 101.6 | 101.62 | 102.4 | 102.43 | 102.1 | 102.12 |
| load_im_ohm | 5.4 | 5.45 | 7.4 | 7.37 | 2.2 | 2.18 |
| efficiency_s4_pct | 77.0 | 77.01 | 78.0 | 78.00 | 76.1 | 76.09 |
| efficiency_s3_pct | 72.3 | 72.35 | 73.2 | 73.24 | 71.5 | 71.48 |
| efficiency_s2_pct | 65.3 | 65.33 | 66.1 | 66.09 | 64.5 | 64.54 |
| efficiency_s1_pct | 51.6 | 51.61 | 52.1 | 52.13 | 51.0 | 50.95 |
| band_dev_db | 0.34 | 0.34 | 0.65 | 0.65 | 0.41 | 0.41 |

We compared every printed figure, and the script and ngspice agree to the rounding of the script's table. The ss_hot and ff_hot corners reach the combiner only through cap_wcs and cap_bcs, since it has no transistors.

## Not modelled

The T-model has no interwinding or substrate capacitance and no loss in the mutual inductance, and no transformer has been drawn or simulated electromagnetically. The bottom-plate parasitic of the cap_cmim devices is left to extraction, so it is in neither the script nor the testbench. The bond-wire resistance is an estimate for about 1 mm of 25 um gold at 2.2 GHz.
