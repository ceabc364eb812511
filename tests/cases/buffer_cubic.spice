* buffer stand-in: OUT = VCM + shift + gain (IN - VCM) plus a cubic of its own strength on each side of VCM,
* with a bias resistor on IBIAS and r_supply from VDD to VSS
.param gain = 1 shift = 0 a_lo = 0 a_hi = 0 r_supply = 100k
.subckt buffer IN OUT P1 IBIAS VDD VSS
rbias IBIAS VSS 10k
rsupply VDD VSS {r_supply}
bout OUT VSS v = 0.6 + {shift} + {gain} * (v(IN) - 0.6) + {a_lo} * min(v(IN) - 0.6, 0) ** 3
+ + {a_hi} * max(v(IN) - 0.6, 0) ** 3
.ends buffer
