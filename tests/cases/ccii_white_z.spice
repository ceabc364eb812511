* ccii stand-in whose Z current noise is the thermal noise of one resistor
.subckt ccii X Y Z IBIAS VDD VSS
rx X Y 1
rz Z Y {z_r}
rb IBIAS VSS 10k
.ends ccii
