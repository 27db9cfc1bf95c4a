# pa_bias

pa_bias is the always-on bias reference of BAMCO. It is a constant-gm (beta-multiplier) loop that makes the transconductance of its own NMOS about 0.85/R, with R an rppd resistor, so the bias that it hands to the driver and the cells rises as mobility falls with temperature. Five PMOS copies of its current feed the next stages. A small start-up circuit pulls the loop out of its state near zero current and then turns itself off.

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.4 to 1.6 V |
| iref_drv | current out | 360 uA at tt into the driver's bias diode (pa_driver port `ibias`, about 1.0 V) |
| iref1 to iref4 | current out | 200 uA at tt into each cell's gated replica (pa_cell port `iref`) |

## Circuit

XMn1 and XMn2 are a 1:4 pair of sg13_hv_nmos at L = 1 um with the resistor XRs under XMn2. XMp1 and XMp2 mirror the current between the two branches, and every output is a copy of XMp1 on the same gate (`pgate`). All devices are sg13_hv, so nothing in the block can exceed an sg13_lv rating on any ramp or in the stuck state. Sizes come from the gm/ID tables in tables/ (L = 1.00 um for both types).

| Device | Type | W / L (fingers) | Why |
|---|---|---|---|
| XMn1 | sg13_hv_nmos | 100 / 1 um (10) | 1 uA/um at gm/ID 12, gm/gds above 100 |
| XMn2 | sg13_hv_nmos | 400 / 1 um (40) | four times XMn1 |
| XRs | rppd | 2 / 5.35 um | about 720 ohm for 100 uA at tt |
| XMp1, XMp2 | sg13_hv_pmos | 370 / 1 um (37) | 0.27 uA/um at gm/ID 12, gm/gds near 870 |
| XMc1 to XMc4 | sg13_hv_pmos | 740 / 1 um (74) | 2:1 copies for the cells, sized so that a cell's gate bias slews onto its coupling caps in under 15 ns at enable |
| XMd | sg13_hv_pmos | 1330 / 1 um (133) | 133:37 for 360 uA |
| XMs2 | sg13_hv_nmos | 2 / 1 um | start-up sense pull-down, gate on `ngate` |
| XMs3 | sg13_hv_pmos | 1 / 10 um | start-up sense pull-up, gate on `ngate` |
| XMs1 | sg13_hv_nmos | 4 / 0.45 um | start-up pull-down on `pgate` |

At gm/ID 12 the PMOS copies need little headroom. The driver output has the least, 0.27 V at ss_hot (vdd 1.4 V, diode at 1.13 V). Long PMOS keep the copies within about 1% of their ratio even though the driver diode and the cell replicas hold their outputs at very different voltages. With the 1:1 cell copies it drew 0.97 mA from vdd at tt, including all outputs (1.45 mW against the 5 mW bias budget of the plan, BAMCO architecture, section Budgets), and the 2:1 copies add 0.4 mA.

## Start-up

With no current in the loop, `ngate` sits low and the sense inverter (XMs2, XMs3) drives `start` to vdd. XMs1 then pulls `pgate` down, the PMOS mirror conducts into XMn1, and the loop takes over. Once `ngate` is up, `start` falls to a few mV and XMs1 is off. The only current the start-up circuit then draws is the leakage of the long pull-up XMs3, at most 0.19 uA (ff_hot).

XMs1 is sized to beat the ramp. The mirror gates put about 11 pF on `pgate` (Cgg from the table), and a fast supply edge couples that node up with vdd and holds the PMOS off. A 1.6 V/us edge injects about 18 uA, while XMs1 sinks about 80 uA at 1 V of gate drive.

## Results

The start-up testbench (benches/startup.sp) runs the whole amplifier through the common fixture, with no RF and all segments enabled, and ramps vdd, vddpa, vddh and the enables from 0 V in 1 us. Its good value comes from an operating point at full supply that starts from the fixture's nodeset on `ngate` and `pgate`. The post processing (`python3 -m bamco.post startup`) refuses that point unless the resistor holds more than 10 mV (the stuck state holds under 0.1 mV) and `start` is low. settle_ns is the time from the end of the ramp until the resistor voltage stays within 5% of the good value, and 0 where it is already there when the ramp ends. A run that never gets there stops with an error and prints no figure.

Figures from `signoff run signoff/bamco.toml` (schematic):

| Corner | Resistor (mV) | settle_ns |
|---|---|---|
| tt | 73.2 | 0 |
| ss_hot | 86.7 | 0 |
| ss_cold | 57.1 | 58 |
| ff_hot | 95.5 | 0 |
| ff_cold | 64.9 | 0 |

An earlier version of the testbench, with 0 V probe sources between the reference and its loads and 1:1 cell copies, gave the output currents. At tt they were 360 uA for the driver and 101 uA for each cell. With a 25 um replica cascode in pa_cell, the cells could not take their current at the ss corners (iref node at 1.33 V at ss_hot and 1.38 V at ss_cold). The replica cascode is now 200 um (doc/design_notes.md). The probes were removed because no ideal source may sit between the blocks.

The gm of the reference (XMn1, read from the operating point in that earlier version) held within 1.4% between ss_hot and ss_cold and within 3.5% between ff_hot and ff_cold. The reference current itself falls at cold and with wcs resistors, and at ss_cold the driver and cells run at about two thirds of their tt current.

Outside signoff the bias-only version of the testbench was also run once at the crossings of the ranges, with these settle times: ff at 105 C and 1.4 V (0 ns), ss at -40 C and 1.6 V (14 ns), ss at 105 C with bcs passives (0 ns) and ff at -40 C with wcs passives (0 ns). ss_cold was also run with a 100 us ramp (0 ns) and with a 50 ns ramp (144 ns), and ff_hot with a 50 ns ramp (68 ns).

## Loop stability

The beta-multiplier loop has positive feedback with a gain below one. We broke it at the gate of XMp2 in a scratch copy of the testbench, feeding that gate from `pgate` through 1 Tohm for bias and from an AC source through 1 F, and read the return at `pgate`. The loop gain is +0.56 to +0.58 at 1 kHz at every corner, with its phase within 0.005 degrees of zero. Its magnitude never rises above that value and falls to 0.5 between 7 and 11 MHz. Because the magnitude stays below one at every frequency the loop cannot oscillate. The ramped runs agree: after the ramp the resistor voltage undershoots its final value by at most 0.14% (ss_cold) and shows no ringing.

## Without the start-up circuit

We removed XMs1 in a scratch copy of the netlist and ran the earlier version of the testbench at the five corners. At tt, ss_hot, ss_cold and ff_cold the reference stays near zero current (under 0.1% of the good value at the end of the run), and the post script stops with "y never settles inside the record" and prints no settle_ns. At ff_hot, leakage alone lifts the loop out of the zero-current state, and the post script prints settle_ns = 1585, inside the 2000 ns limit of the specification's startup row. So a missing start-up circuit fails the testbench at four of the five corners, not at ff_hot.
