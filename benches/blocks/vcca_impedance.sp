vcca_impedance: |Z| at VCCA with supply_short and the bond wire

* package
Vcca source 0 dc {vcc} ac 0
Lbond source bond 1n
Rbond bond VCCA 0.2

* device under test
Xshort VCCA 0 supply_short

* 1 A probe current
Iprobe 0 VCCA dc 0 ac 1

.control
set num_threads=1
save VCCA
ac dec 200 0.1e9 300e9
let z = mag(v(VCCA))

* A failed meas leaves its vector untouched, so every figure starts at -1.
let zmax = -1
let zlow = -1
let z1 = -1
let z100 = -1
let z300 = -1
meas ac zmax max z from=0.5e9 to=300e9
meas ac zlow max z from=0.1e9 to=1e9
meas ac z1 find z at=1e9
meas ac z100 find z at=100e9
meas ac z300 find z at=300e9

* frequency of the low-band peak
let z_low_band = z * (real(frequency) le 1e9)
let at_peak = (z_low_band ge vecmax(z_low_band))
let f_peak = vecmax(real(frequency) * at_peak) / 1e9

let failed = (zmax lt 0) + (zlow lt 0) + (z1 lt 0) + (z100 lt 0) + (z300 lt 0)
echo "zmax_ohm = $&zmax"
echo "f_peak_ghz = $&f_peak"
echo "z_peak_ohm = $&zlow"
echo "z_1ghz_ohm = $&z1"
echo "z_100ghz_ohm = $&z100"
echo "z_300ghz_ohm = $&z300"
echo "meas_failed = $&failed"
.endc

.end
