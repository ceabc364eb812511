ccii Z-port current noise and the input-referred noise it leaves per sample

* X sees the input capacitor of the integrator (1 pF in series with 400 ohm to
* VCM), Y and Z are held at VCM. The Z current is sensed by a 0 V source and a
* 1 ohm CCVS, both noiseless, so v(zs) carries the Z current noise alone.
* The charge noise per sample is the Z noise density weighted by the Z window
* of 19.5 ns, |T_Z sinc(pi f T_Z)|^2, and integrated from 1 kHz to 5 GHz.
* Below 1 kHz the flicker adds well under 0.1 %, and above 5 GHz the window
* leaves about 0.1 % of a white floor. The log sweep ends at 10 MHz and a
* linear one with 20 points per sinc lobe takes over. The charge is referred
* to the input through Cin = 1 pF (alpha0 taken as 1) and the differential
* figure is sqrt(2) times one half's.

.param vcm = 0.6

vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 10u
vy y 0 dc {vcm} ac 1
vcm cm 0 {vcm}

* input capacitor on X
rs x a 400
cin a cm 1p

* Z held at VCM, current sensed
vz zh 0 {vcm}
vsense z zh 0
hz zs 0 vsense 1

xdut x y z ibias vdd vss ccii

.control
set num_threads=1
let tz = 19.5e-9
let cin = 1e-12

noise v(zs) vy dec 50 1k 10meg
setplot noise1
let flicker_pa = 1e12 * onoise_spectrum[0]
let white_pa = 1e12 * onoise_spectrum[length(onoise_spectrum) - 1]
let x = pi * frequency * const.tz
let charge_low = integ(onoise_spectrum^2 * (const.tz * sin(x) / x)^2)

noise v(zs) vy lin 2000 10meg 5g
setplot noise3
let x = pi * frequency * const.tz
let charge_high = integ(onoise_spectrum^2 * (const.tz * sin(x) / x)^2)

let charge = noise1.charge_low[length(noise1.charge_low) - 1] + charge_high[length(charge_high) - 1]
let sample_uv = 1e6 * sqrt(2 * charge) / const.cin
let flicker_pa = noise1.flicker_pa
let white_pa = noise1.white_pa
echo "white_pa = $&white_pa"
echo "flicker_pa = $&flicker_pa"
echo "sample_uv = $&sample_uv"
.endc
.end
