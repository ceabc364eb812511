* buffer stand-in: OUT follows IN through one pole, tau_rise while OUT is below IN and tau_fall while above,
* behind an ideal source, so the load on OUT does not move the pole
.param tau_rise = 2n tau_fall = 2n
.subckt buffer IN OUT P1 IBIAS VDD VSS
rbias IBIAS VSS 10k
blag VSS lag i = v(IN, lag) * (u(v(IN, lag)) / {tau_rise} + u(-v(IN, lag)) / {tau_fall}) * 1p
clag lag VSS 1p
eout OUT VSS lag VSS 1
.ends buffer
