* BAMCO unit cell alone: shorting-switch resistance of a disabled cell
* reference current and cascode-gate level from kit resistors in place of pa_bias
Xrref vdd iref_cell 0 rppd w=1u l=10u
Xrcg1 vddh vcas_gate 0 rppd w=1u l=10u
Xrcg2 vcas_gate 0 0 rppd w=1u l=20u

.include $ROOT/benches/cell_switch.inc
.end
