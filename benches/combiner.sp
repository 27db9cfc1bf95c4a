BAMCO combiner testbench: cell load, efficiency per state and band at 2.2 GHz
.include $ROOT/circuits/pa_combiner.sp

* cell stand-ins with the capacitances and switch resistance that the sizing assumed
.param cell_drain = {comb_cell_drain} switch_off = {comb_switch_off} switch_on = {comb_switch_on}

.subckt bench_cell_on p n vss
I1 n p dc 0 ac 1
CP p vss {cell_drain}
CN n vss {cell_drain}
CS p n {switch_off}
.ends

.subckt bench_cell_saturated p n vss
V1 p n dc 0 ac 1
CP p vss {cell_drain}
CN n vss {cell_drain}
CS p n {switch_off}
.ends

.subckt bench_cell_off p n vss
RS p n {switch_on}
CP p vss {cell_drain}
CN n vss {cell_drain}
.ends

VPA vddpa 0 {vdd}

* states 4 to 1, current drive
X4 d41p d41n d42p d42n d43p d43n d44p d44n vddpa out4 0 pa_combiner
XD41 d41p d41n 0 bench_cell_on
XD42 d42p d42n 0 bench_cell_on
XD43 d43p d43n 0 bench_cell_on
XD44 d44p d44n 0 bench_cell_on
RL4 out4 0 50

X3 d31p d31n d32p d32n d33p d33n d34p d34n vddpa out3 0 pa_combiner
XD31 d31p d31n 0 bench_cell_on
XD32 d32p d32n 0 bench_cell_on
XD33 d33p d33n 0 bench_cell_on
XD34 d34p d34n 0 bench_cell_off
RL3 out3 0 50

X2 d21p d21n d22p d22n d23p d23n d24p d24n vddpa out2 0 pa_combiner
XD21 d21p d21n 0 bench_cell_on
XD22 d22p d22n 0 bench_cell_on
XD23 d23p d23n 0 bench_cell_off
XD24 d24p d24n 0 bench_cell_off
RL2 out2 0 50

X1 d11p d11n d12p d12n d13p d13n d14p d14n vddpa out1 0 pa_combiner
XD11 d11p d11n 0 bench_cell_on
XD12 d12p d12n 0 bench_cell_off
XD13 d13p d13n 0 bench_cell_off
XD14 d14p d14n 0 bench_cell_off
RL1 out1 0 50

* all on, voltage-limited drive
XS dS1p dS1n dS2p dS2n dS3p dS3n dS4p dS4n vddpa outs 0 pa_combiner
XDS1 dS1p dS1n 0 bench_cell_saturated
XDS2 dS2p dS2n 0 bench_cell_saturated
XDS3 dS3p dS3n 0 bench_cell_saturated
XDS4 dS4p dS4n 0 bench_cell_saturated
RLS outs 0 50
.control
set num_threads=1
* points 0, 4 and 7 are 1.8, 2.2 and 2.5 GHz
ac lin 8 1.8e9 2.5e9

* a unit current into every on cell, so the differential voltage is its load
let load = v(d41p, d41n)
let load_re_ohm = real(load[4])
let load_im_ohm = imag(load[4])

* efficiency, power into 50 ohm over power from the on cells
let pl4 = mag(v(out4))^2 / 100
let pl3 = mag(v(out3))^2 / 100
let pl2 = mag(v(out2))^2 / 100
let pl1 = mag(v(out1))^2 / 100
let pc4 = 0.5 * real(v(d41p, d41n) + v(d42p, d42n) + v(d43p, d43n) + v(d44p, d44n))
let pc3 = 0.5 * real(v(d31p, d31n) + v(d32p, d32n) + v(d33p, d33n))
let pc2 = 0.5 * real(v(d21p, d21n) + v(d22p, d22n))
let pc1 = 0.5 * real(v(d11p, d11n))
let efficiency_s4_pct = 100 * pl4[4] / pc4[4]
let efficiency_s3_pct = 100 * pl3[4] / pc3[4]
let efficiency_s2_pct = 100 * pl2[4] / pc2[4]
let efficiency_s1_pct = 100 * pl1[4] / pc1[4]

* band, the larger magnitude of the two edges
let out_db = db(v(outs))
let low = abs(out_db[0] - out_db[4])
let high = abs(out_db[7] - out_db[4])
let band_dev_db = (low + high + abs(low - high)) / 2

print load_re_ohm load_im_ohm
print efficiency_s1_pct efficiency_s2_pct efficiency_s3_pct efficiency_s4_pct
print band_dev_db
.endc
.end
