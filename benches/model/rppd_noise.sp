* BAMCO model check: an rppd resistor makes thermal noise in .noise
* the driver's drain feed, 10 um by 1.27 um, fed 1 mA to read its resistance
Idc 0 top dc 1m
Vin in 0 dc 0 ac 1
Rbig in top 1e9
XR top 0 0 rppd w=10u l=1.27u

.control
set num_threads=1
op
let resistance = v(top) / 1m
echo "rppd_ohm = $&resistance"
save onoise_spectrum
noise v(top) vin lin 1 2.2g 2.2g
let density = onoise_spectrum
echo "rppd_noise = $&density"
.endc
.end
