# Design notes

Failures met while building the first cut, each with its cause and the fix that was made. Figures are from schematic runs at tt unless a corner is named.

## Driver

**Driver swing too small for the cells.** With 10 mA per side and 40 ohm loads, the four cells' P1dB sat near 11 dBm and the cell gates never saw more than 0.3 V of upward swing. The cells conduct on the upward half of their gate swing, which is the half where the driver's current falls, so that half is limited to the drop across the load resistor (about I times R), and the 1.7 pF of cell gates eats most of the rest through the RC of the load. The driver now runs 18 mA per side into 45 ohm, a 0.8 V drop.

**A faster sg13_lv driver under an sg13_hv cascode.** This gave 6 dB more small-signal gain than the sg13_hv pair, but two things went wrong. First, |S11| rose above 1 from 0.7 to 4 GHz, and Rollett K went negative. Gate bias resistors of 240 ohm per side cured that for 0.5 dB of gain. Second, the stack could not swing. The cascode source sits at vdd minus an sg13_hv Vgs, so at 1.4 V the drain can only fall about 0.3 V below its quiescent point, and P1dB fell to 12.8 dBm. We went back to the sg13_hv pair, which has no cascode and swings from 0.2 V to vdd, and gave up that gain.

## Cell

**A wider cascode made things worse.** Taking the cascode from 1.2 mm to 2 mm per side to lower the knee cut the small-signal gain by 2 dB and Psat by 0.3 dB. The extra source capacitance on the mid node takes signal current at 2.2 GHz. The cascode stays at 1.2 mm.

**The replica could not take its reference at ss.** A 25 um replica cascode (gate at vdd, source at the diode, about 0.5 V) left too little gate drive at ss. The iref node rose to 1.33 V at ss_hot and 1.38 V at ss_cold, and the cells got 76 and 25 uA instead of 100. The replica cascode is now 200 um, so it only needs a small triode drop.

**Slow enable.** After an enable, the output took about 30 ns to settle. The replica's current has to slew the gate bias, plus the two 2 pF input coupling caps, up by 0.5 V, and at 100 uA that takes about 25 ns. The reference for each cell is now 200 uA into a 1/16 replica.

**Level-shifter undershoot.** When shortb fell, lsb was kicked 0.4 V below vss through the gate-drain capacitance of its pull-down, because lsb carries no gate load. That put 3.41 V across the cross-coupled sg13_hv PMOS. A 40 fF cap_cmim on lsb fixed it (3.22 V after).

**Switch-gate bounce.** With the switch closed, the drains' common-mode ringing coupled through the 1.6 pF switch gate and lifted swg 0.26 V above vddh. The gate driver was doubled to 60 um and 20 um.

## Benches

**Drive levels that silently collapsed.** Vectors made with `let` belong to the current plot, and each `reset` and `tran` starts a new plot. So the drive level computed before the loop was gone inside it, and all six levels ran at the same amplitude. The compression measurement refused the equal levels, which is how this was found. The benches now keep the value in a shell variable (`set`).

**Raw files of 450 MB.** `save all` stores the seven internal nodes of every PSP103 instance. The benches now save only the drain and source nets of every MOS, which benches/probes.inc lists (generated from the circuits by `python3 -m bamco.probes --write`), plus the nets that their figures need.

**Run time.** A 40 ns whole-amplifier transient took 66 s of CPU with reltol = 1e-4 and 38 s with the default 1e-3 (gear in both cases). The output at 2.2 GHz differed by 0.08 dB, so the configuration keeps the default reltol.

## Corners

**Drive levels that missed the compression point.** The compress bench first placed its six levels around the input that would give 14.5 dBm of output on its own small-signal gain. The output P1dB moves with the gain across corners (about 10 dBm at ss_hot and 18 dBm at ff_cold), but the input P1dB does not, because the driver compresses first. So the levels missed by 3 to 4 dB, and at three corners the run either never compressed or started less than 10 dB below P1dB. The benches now place their levels -14 to +6 dB around a fixed input (+4 dBm for the whole amplifier, -1 dBm for one segment, +1 dBm for the driver alone).

**Slow enable at ss_cold.** vcas took 40 ns to reach vdd at ss_cold, where sg13_hv_pmos is weakest, and the switch opened before the bias was up. The output of state 2 dipped below that of state 1. The cascode gate is now driven by a three-stage chain ending in a 120 um pull-up.

**sg13_lv drain stress in the low states (open).** With one or two segments on, each cell sees 200 to 300 ohm, so it saturates on voltage and its drains swing from 0.13 V to 3.2 V at ff_cold. While the drain comes up, the cascode is still in triode and passes it to the mid node, and mid overshoots to within about 0.1 V of vcas, which is vdd (1.57 V at ff_cold, 1.23 V at tt). The plan expected vdd minus the body-effected sg13_hv threshold (about 1.0 V). Attempts so far: a wider vcas bypass (4 pF to 8 pF) did not help, and 1 pF from each mid node to vss brought ff_cold from 1.59 V to 1.48 V for 0.15 dB of gain and was not kept. A cascode gate held near 1.3 V above a vdd of 1.4 V, instead of at vdd, is the next thing to try.

**Switch-gate overshoot at ff_cold (open).** vddh is 3.15 V at ff_cold, which leaves 0.15 V below the 3.3 V limit for any ringing on the vddh devices. Three changes have been tried: 40 fF on lsb (3.41 V to 3.22 V at tt), a switch-gate driver twice as wide, and 1 pF from swg to each rail. The best figure is 3.32 V at ff_cold, across the switch-gate driver NMOS just after the switch closes.

**Weak ss corners (open).** The constant-gm reference holds the reference's own gm, but its current falls at cold and with wcs resistors. The sg13_hv driver is in strong inversion, so its gm falls with the current. At ss_cold the driver runs 11 mA per side instead of 17 mA, and the cells run 1.5 mA per side instead of 3.4 mA. Gain drops to 3.5 dB in state 1, and P1dB drops to about 10 dBm at ss_hot.
