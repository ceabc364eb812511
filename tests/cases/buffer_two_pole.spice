* two-pole stand-in for the open-loop buffer: 100 x 20 of gain, poles at 2e6 rad/s and on the probe's load
.subckt buffer_open IN FB OUT P1 IBIAS VDD VSS
g1 0 n1 IN FB SIGN1m
r1 n1 0 1meg
c1 n1 0 0.5p
g2 0 OUT n1 0 1m
r2 OUT 0 20k
rgn gn 0 1k
rvq vq 0 1k
rb ibias 0 1k
.ends buffer_open
