ccii port parameters of the macromodel (beta0, alpha0, RX, CX, RZ, CZ)

* Three copies of the cell, one per measurement, so a single ac run serves.
* Low-frequency values are read at 1 MHz, well above the corner of the GN hold
* network and well below the port poles. CZ comes from the -3 dB frequency of
* the Z impedance, CZ = 1 / (2 pi RZ f3dB). The X impedance rises with
* frequency up to the loop crossover and never falls to RX / sqrt(2) in the
* sweep, so CX is read as the susceptance of X at 2 GHz, past the crossover.
* CY is the susceptance of Y at 1 MHz. The bandwidths of beta and alpha are
* their first falls to 1/sqrt(2) of the 1 MHz value, past any peaking.

.param vcm = 0.6

vdd vdd 0 {vdd}
vss vss 0 0

* beta: ac on Y, X open, Z held
iba vdd iba 10u
vya ya 0 dc {vcm} ac 1
vza za 0 {vcm}
xa xa ya za iba vdd vss ccii

* alpha and Z_X: ac current into X, Y and Z held
ibb vdd ibb 10u
vyb yb 0 {vcm}
vzb zb 0 {vcm}
ixb 0 xb dc 0 ac 1
xb xb yb zb ibb vdd vss ccii

* Z_Z: ac current into Z, DC held through a choke
ibc vdd ibc 10u
vyc yc 0 {vcm}
vzc zdc 0 {vcm}
lzc zdc zc 1k
izc 0 zc dc 0 ac 1
xc xc yc zc ibc vdd vss ccii

.control
set num_threads=1
op
let power_uw = v(vdd) * -i(vdd) / 3 * 1e6
echo "power_uw = $&power_uw"
ac dec 40 100k 20G
let beta = mag(v(xa))
let alpha = real(-i(vzb))
let zx = mag(v(xb))
let zz = mag(v(zc))
let alpha_mag = mag(-i(vzb))
let by = imag(-i(vya)) / (2 * pi * frequency)
meas ac beta_1m find beta at=1e6
meas ac alpha_1m find alpha at=1e6
meas ac zx_1m find zx at=1e6
meas ac zz_1m find zz at=1e6
meas ac by_1m find by at=1e6
let zz_level = zz_1m / sqrt(2)
let bx = imag(1 / v(xb)) / (2 * pi * frequency)
meas ac bx_2g find bx at=2e9
meas ac fz when zz=zz_level fall=1
let beta_level = abs(beta_1m) / sqrt(2)
let alpha_level = abs(alpha_1m) / sqrt(2)
meas ac fb when beta=beta_level fall=1
meas ac fa when alpha_mag=alpha_level fall=1
meas ac rx_peak max zx from=1e6 to=20e9
let cz_ff = 1e15 / (2 * pi * zz_1m * fz)
let cx_ff = bx_2g * 1e15
let cy_ff = by_1m * 1e15
let f_beta_mhz = fb / 1e6
let f_alpha_mhz = fa / 1e6
echo "beta0 = $&beta_1m"
echo "alpha0 = $&alpha_1m"
echo "rx = $&zx_1m"
echo "cx_ff = $&cx_ff"
echo "rz = $&zz_1m"
echo "cz_ff = $&cz_ff"
echo "cy_ff = $&cy_ff"
echo "f_beta_mhz = $&f_beta_mhz"
echo "f_alpha_mhz = $&f_alpha_mhz"
.endc
.end
