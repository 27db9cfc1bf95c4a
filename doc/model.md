# BAMCO model

The model in bamco/model.py predicts BAMCO's output power per state from three curves and one network solve. Its parameters are fitted, at the corner of the run, from block decks that the model bench simulates itself. The bench then runs the whole amplifier in each state at one fixed drive of -5 dBm and prints the largest difference as model.pout_error_db (the specification's model_agreement row, at most 1 dB). The all-on input P1dB lies between -8.5 dBm (ff_cold) and -4.3 dBm (ss_hot), so -5 dBm is within about 3.5 dB of it at every corner, and the lower states are further into compression there.

## The chain

A drive of P dBm available from the 100 ohm differential source is an EMF of amplitude e = sqrt(800 P). Each state s then goes through the chain below.

1. Driver and its networks: the differential gate amplitude of an on cell is x = A_s e / (1 + (A_s e / S_s)^(2 p_s))^(1/(2 p_s)), Rapp's curve. A_s is the small-signal gain from the EMF to the gates, read from an AC run. S_s and p_s follow from two transients, one at the model's fixed drive of -5 dBm and one at the band bench's +6 dBm, so the curve passes through both.
2. Cell: the differential current I at the cell's drain terminals is a curve in x, fitted per state into the load that the state presents (below).
3. Combiner: with every on cell driving I into its primary, the output power comes from the Z-parameters of the series combiner.

For the combiner, each transformer has Z11 = R_P + j w L_P, Z22 = R_S + j w L_S and Z21 = j w M, with M = k sqrt(L_P L_S) and k = 0.75. The secondaries, the output cap, the bond wires and the 50 ohm load form one loop, Z_loop = 4 Z22 + Z_ext. Closing the loop leaves a 4-port with Z_ij = Z11 delta_ij - Z21^2 / Z_loop. Each port carries its tune cap, and an off port also carries the off cell's own admittance, which the model measures with an AC test current across a disabled cell's drains (its shorting switch, drain and strap capacitance). The port voltages follow from V = (Z^-1 + Y)^-1 I, the winding currents from Z^-1 V, and the loop current is I_loop = -Z21 sum(winding currents) / Z_loop, so P_out = R_L |I_loop|^2 / 2. The element values are read from circuits/pa_combiner_values.sp, the file that pa_combiner simulates, and the cap_cmim values follow the run's capacitor corner.

## Fits

| Block deck | What it runs | What the model takes from it |
|---|---|---|
| switch.sp | One cell with its bias, an AC test current across its drains, disabled and then enabled | Off admittance (the switch resistance and capacitance), on admittance |
| cells.sp | Four cells, cells 1 and 2 on a pa_bias held at the low cascode-gate level and cells 3 and 4 on one held at the high level, as in the states they stand for, each driven at its gates through 40 ohm a side and the driver-to-cell wire, cell N into the load of state N, five drive levels of 9 ns | Per state: drain current against gate amplitude, the cell's own current with its admittance's share added back, AM-PM, DC current from vddpa |
| driver.sp, one per state | Input match, driver, wires, interstage and the four cells of the state with pa_bias and pa_select, so that the level follows the state, the on cells into their state's load and the off cells into their own primaries, AC from 1.6 to 2.7 GHz and 6 ns transients at -5 and +6 dBm | Per state: small-signal gain to the gates over frequency, and the compressed gate swing at both drives |
| amp.sp | The whole amplifier (benches/fixture.sp) in states 4, 3, 2 and 1, .noise at 2.2 GHz and one 16 ns transient at -5 dBm each | The transistor figures that the model is compared with, and the noise floor |
| rppd_noise.sp | The driver's rppd feed resistor with .noise | A check that rppd makes 4kTR of noise (model.rppd_noise_ratio), without which the noise floor would leave out the poly resistors |

The load that a cell sees depends on the state. With n cells on in phase, the loop current is common to every secondary, so from one cell's secondary the rest of the loop looks 1/n as large: the load, the bond wires and the output cap scale by 1/n, and the 4 - n off transformers, with their shorted primaries, by (4 - n)/n. The cell deck builds that scaled network behind one real transformer, so one cell sees exactly what each on cell of the state sees. The bench prints model.network_check_db, the largest difference between the power in the scaled network and the Z-parameter solve for the same current. It stays near 0.15 dB, mostly the integration error of the transient in the resonant combiner, which the whole-amplifier run shares.

The cell curve is Rapp's, fitted by least log error with its gain from the lowest level, then corrected by its log residual at each level and interpolated between levels, so that it passes through every level. Below the lowest level the cell is taken as linear, and a gate swing more than 10% past the highest level stops the model. Each state keeps the cascode-gate level that its cell ran at (the bench prints it as stateN_vcas_v), because states 1 and 2 run about 0.2 V lower than states 3 and 4 and their curves differ in the knee.

## Agreement

The block decks take pa_cell from the same netlist as the whole amplifier, the extraction with its equal fingers as m instances. In the clean-clone CI run at 8bf1ad0 the largest per-state difference was 0.27 dB at tt, 0.39 dB at ss_hot, 0.50 dB at ss_cold, 0.29 dB at ff_hot and 0.38 dB at ff_cold, against the row's 1 dB (doc/datasheet.md gives each state). Each transient is read over its last 8 periods of f0, and the runs are now 9 ns for the cells, 6 ns for the driver and 16 ns for the whole amplifier, which read within 0.02 dB of the longer runs at tt and ss_hot (Design notes, shortened runs). The bench refuses a run that stops short of its length, or a whole-amplifier window that begins before 10 ns, where the RF onset still shows.

With the interstage coil planted ten times too small (a run of the previous revision, with the ng-merged cell), the model at tt fitted a state-4 gate swing of 0.058 V and predicted -4.98 dBm at -5 dBm of drive, against 0.861 V and 17.73 dBm without the fault, and still agreed with the transistors to 0.13 dB. It was not run again with the cell as drawn.

## Beyond 2.2 GHz

The gated figure is the per-state output power at 2.2 GHz. For the records, the model moves its 2.2 GHz figure by the ratio that a simpler, shared picture gives between two frequencies. The driver follows its small-signal sweep with the same knee. The cell is its own current source beside its measured output admittance (0.6 pF and 2 kohm or so, differential), and that current is limited by a drain-voltage knee fitted to all four states at once: I = I_g(x) / (1 + (I_g(x) |Z| / V_k)^(2q))^(1/(2q)), where I_g is a Rapp curve in the gate swing and |Z| is what the cell's own source sees. The knee is what makes a saturated cell deliver more into a lower load, which the band bench shows at 1.8 GHz.

## Noise

The output noise floor is the .noise density at rf_out at 2.2 GHz, in dBm/Hz into the 50 ohm load, per state, with no RF applied. ngspice has no periodic noise analysis, so it is a small-signal estimate at the quiescent point and says nothing about the noise of a compressed amplifier. KLU is not used.

## Running it

The bench is `python3 -m bamco.model bench`, run by signoff at each corner with the header and the cell netlists of that run. It writes its decks, raw files and the fitted model (model.json) in its own run folder, shares nothing with other benches and exits non-zero on any simulator error, missing output or unreadable input. `make records` runs it at tt and draws the sweep and state-transfer plots with `python3 -m bamco.model records`, writing doc/model_records.md.

The equations above are in bamco/model.py, which also takes both commands. The bench, the fits and the records sit beside it in files of their own.

| File | Contents |
|---|---|
| bamco/model.py | The combiner's Z-parameters at the run's capacitor corner, the per-state load, the curves as the chain uses them, output power, gain, efficiency and the compression point per state, the fitted parameters as model.json holds them, and the command line |
| bamco/model_fit.py | The fits of the Rapp curves, the tables, the shared knee, the driver and the AM-PM |
| bamco/model_bench.py | The state-load netlists, the block decks and their ngspice runs, the rppd noise check, the whole-amplifier runs and the figures that the bench prints |
| bamco/model_records.py | The tables and plots of `make records` |
