* ccii stand-in whose X is held by one nonlinear transconductance and copied to Z,
* so a large and a small dump settle at different rates: with g3 = 0 and a small
* lim the large dump slews, with a large lim and g3 > 0 the large dump is faster
.subckt ccii X Y Z IBIAS VDD VSS
rb IBIAS VSS 10k
bx VSS X i = {lim} * tanh(({g} * (v(Y) - v(X)) + {g3} * (v(Y) - v(X))^3) / {lim})
bz VSS Z i = {lim} * tanh(({g} * (v(Y) - v(X)) + {g3} * (v(Y) - v(X))^3) / {lim})
.ends ccii
