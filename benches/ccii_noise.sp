ccii noise per sample of the charge transfer, windowed and counted once

* X sees the integrator's input capacitor through the phase 1 switches, at
* the design file's Cin and switch resistance (design.sp, with the
* resistance's corner spread as temperature coefficients). Y and Z are held
* at VCM and the Z current is sensed by noiseless sources.
* Four noise outputs are written for the post script: the Z current, the
* voltage across Cin (and its gain from Y), the Z current less alpha_cin
* times Cin's current, and the voltage across Cin with the switch's noise
* voltage as input, which gives that source's gain.
* Each is swept log from 1 kHz to 10 MHz, then linear to 5 GHz with 20
* points per lobe of the 19.5 ns window. The Z current is swept once more with
* every device's part written out, from which the post script takes the
* share of each group of devices.

.param vcm = 0.6
.include design.sp
.param alpha_cin = 1
.csparam cin = {cin}
.csparam tz = {tz}

vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 10u
vy y 0 dc {vcm} ac 1
vcm cm 0 {vcm}

* phase 1 path and input capacitor, with Cin's current sensed
rs x a {rs} tc1={rs_tc1} tc2={rs_tc2}
vrn a b dc 0 ac 0
cin b cm {cin}
iinj 0 x dc 0 ac 0

* Z held at VCM, current sensed, and the current that does not come from Cin
vz zh 0 {vcm}
vsense z zh 0
hz zs 0 vsense 1
hd1 ds dm vsense 1
hd2 dm 0 vrn {-alpha_cin}

xdut x y z ibias vdd vss ccii

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Z current over Cin's current with Y driven, and over an X current at 10 kHz
ac lin 1 1meg 1meg
let alpha_cin = real(i(vsense) / i(vrn))
let kelvin = @rs[temp] + 273.15
* the resistance at the corner's temperature, which @rs[resistance] does not give
let warmer = @rs[temp] - 27
let resistance = @rs[resistance] * (1 + @rs[tc1] * warmer + @rs[tc2] * warmer^2)
let capacitance = cin
let window = tz
wrdata ccii_noise_cin.txt alpha_cin kelvin resistance capacitance window
alter @vy[acmag] = 0
alter @iinj[acmag] = 1
ac lin 1 10k 10k
let alpha0 = -real(i(vsense))
wrdata ccii_noise_port.txt alpha0
alterparam alpha_cin = $&ac1.alpha_cin
reset

noise v(zs) vy dec 50 1k 10meg
setplot previous
let density = onoise_spectrum^2
wrdata ccii_noise_z_low.txt density
noise v(zs) vy lin 2000 10meg 5g
setplot previous
let density = onoise_spectrum^2
wrdata ccii_noise_z_high.txt density

* every device's part of the Z current on a coarser grid, for the shares by group
noise v(zs) vy dec 10 1k 10meg 1
setplot previous
write ccii_noise_devices_low.raw
noise v(zs) vy lin 500 10meg 5g 1
setplot previous
write ccii_noise_devices_high.raw

noise v(b) vy dec 50 1k 10meg
setplot previous
let density = onoise_spectrum^2
let gain = (onoise_spectrum / inoise_spectrum)^2
wrdata ccii_noise_c_low.txt density gain
noise v(b) vy lin 2000 10meg 5g
setplot previous
let density = onoise_spectrum^2
let gain = (onoise_spectrum / inoise_spectrum)^2
wrdata ccii_noise_c_high.txt density gain

noise v(ds) vy dec 50 1k 10meg
setplot previous
let density = onoise_spectrum^2
wrdata ccii_noise_d_low.txt density
noise v(ds) vy lin 2000 10meg 5g
setplot previous
let density = onoise_spectrum^2
wrdata ccii_noise_d_high.txt density

noise v(b) vrn dec 50 1k 10meg
setplot previous
let gain = (onoise_spectrum / inoise_spectrum)^2
wrdata ccii_noise_r_low.txt gain
noise v(b) vrn lin 2000 10meg 5g
setplot previous
let gain = (onoise_spectrum / inoise_spectrum)^2
wrdata ccii_noise_r_high.txt gain
.endc
.end
