Modulator model
===============

The integrator is the first integrator of the second-order unity-STF feed-forward modulator of
the CCII thesis (section 4.2.1), clocked at 25 MHz with c1 = 0.25, c2 = 1, a1 = 8, a2 = 4 and, in
the 2-2 cascade, d = 4. ``kelcap.modulator`` simulates that loop sample by sample in numpy. It
tells the sizer two things: how far each integrator output swings, and how much equivalent gain
the integrator needs before the in-band quantization noise grows. Every table and the chart on
this page are written by ``make model`` (``python3 -m kelcap.modulator --doc doc/modulator``),
and CI regenerates them and fails on any difference.

The loop
--------

Both integrators delay by one sample. The first integrates c1 (u − v), the second c2 x1, and the
quantizer sees w = u + a1 x1 + a2 x2. The quantizer and DAC have three levels (−1, 0 and +1 of
full scale) with thresholds at ±0.5. With a1 = 2/c1 and a2 = 1/(c1 c2) the output is
v = u + (1 − z⁻¹)² e (eq. 4.6), and the second integrator holds −c1 c2 z⁻² e (eq. 4.7), where
e = v − w is the quantization error. The tests check both identities sample by sample on the
error sequence of the same run, check the general NTF of eq. 4.3 for a set that does not meet
eqs. 4.4 and 4.5, and check that the digital combination of the cascade leaves only
(1 − z⁻¹)⁴ e2 beside the delayed input (eq. 4.14).

Each integrator can be the non-ideal integrator of eq. 3.228, g·c·z⁻¹ / (1 − p·z⁻¹), where g·c
stands for g_d·Gain_cc and p for the compensated pole z_cc. Its equivalent gain is the DC gain
c / (1 − p), which is how the gain row of the specification reads it. At c = 0.25 a gain of
40 dB is a pole of 0.9975.

Integrator swings
-----------------

The nine coefficient sets of Table 4.2 are kept in ``data/modulator/coefficients.toml`` with the
thesis's swings. The model runs the 2-2 cascade with ideal, unclipped integrators and takes the
peak of each output.

.. include:: modulator/swings.rst

The first integrator is the one we design, and its swing agrees with the thesis for every set.
It follows from the loop itself: x1 = −c1 (e[n−1] − e[n−2]), so the peak is c1 times the largest
step of the quantization error, just under one full scale. At the chosen set the first
integrator output stays within 24.9 % of full scale.

The other three columns differ, and the model does not try to hide that. Our second integrator
swings c1 c2 times the largest error, 97 % of full scale. The thesis gives 9.9 % and 14.9 % where
we find 6.1 % and 12.1 %. Every thesis entry lies close to a multiple of 4.98 %, so we read them
as the upper edges of 5 % histogram bins rather than as peaks. The second stage is overloaded by
its input, since d·x2 = −e1 reaches almost full scale. Our stage-2 integrators then swing up to
196 % of full scale, while the thesis never goes above 99.5 %, which suggests that its stage-2
integrators were limited at full scale. These columns gate nothing, and the integrator we build
serves the second-order loop alone.

Required integrator gain
------------------------

The gain sweep runs the second-order loop at the chosen set with both integrators at the same
equivalent gain, and again with only the first integrator leaky. The coefficient is held exact,
because the coefficient row covers gain error. The input feed-forward keeps the STF at exactly 1
for any pole, so the leak shows up only as in-band noise. The SQNR of a single run scatters from
one gain to the next, so the sweep sums sixteen runs with tones spread over the second quarter of
the band.

.. include:: modulator/gain.rst

.. image:: modulator/gain.png

With both integrators at the gain, the SQNR falls 1 dB at 34.2 dB. The first integrator alone
needs 22.7 dB. The pole moves c/A away from 1, so at one gain the first integrator's pole
(c1 = 0.25) lies four times closer to 1 than the second's (c2 = 1), and the in-band noise grows
with the square of that distance. The 40 dB gain row leaves 5.8 dB of margin even with the second
integrator at the same gain. The
crossing is taken above the highest gain that still falls short, so a dip of the curve at high
gain moves the figure up, never down.

The linear estimate is a second, independent calculation. It treats the quantization error as
white and integrates the in-band power of 1 / (1 + L(z)) with the leaky integrators, relative to
the ideal loop. It lands 1.5 dB and 0.8 dB below the simulation. We take the difference to come
from the error of the three-level quantizer, which is neither white nor independent of the input.
The tests require the two to agree within 2 dB, tight enough to catch a factor of 2 (6 dB) in the
gain.

The figures come from the run that wrote the tables above. ``python3 -m kelcap model`` prints
the same tables and figures, and took 9.9 s on this machine pinned to two cores.

What the model leaves out
-------------------------

The quantizer has no offset or hysteresis, the DAC levels are exact, and there is no thermal or
sampling noise, slewing or integrator clipping. The SQNR is therefore a quantization-noise figure
only. The gain sweep holds g = 1, so it does not show the effect of a coefficient error, and it
covers the second-order loop, not the cascade, which would also need the two stages' errors to
cancel.
