* ccii stand-in whose X follows Y through an RC of time constant tau, X loaded only by the bench
.subckt ccii X Y Z IBIAS VDD VSS
ey drive VSS Y VSS 1
rx drive X 1meg
cx X VSS {tau / 1meg}
rz Z VSS 1meg
rb IBIAS VSS 10k
.ends ccii
