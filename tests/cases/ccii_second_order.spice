* ccii stand-in whose X follows Y through a series RLC, so its step response is second order;
* gain scales how far X follows Y
.param gain = 1
.subckt ccii X Y Z IBIAS VDD VSS
ey drive VSS Y VSS {gain}
rs drive mid {ring_r}
ls mid X {ring_l}
cx X VSS {ring_c}
rz Z VSS 1meg
rb IBIAS VSS 10k
.ends ccii
