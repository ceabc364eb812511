* ccii stand-in with known noise: a resistor in series with Y whose thermal and
* 1/f noise X follows, a current-controlled copy of the X current into Z, and
* a resistor on Z whose thermal noise is the direct part
.model flicker_r r kf={y_kf} af=2
.subckt ccii X Y Z IBIAS VDD VSS
rw Y yn flicker_r r={y_r}
iw VSS yn dc {y_i}
ex xo VSS yn VSS 1
vofs xo xi dc {y_i * y_r}
vxs xi xs 0
rx xs X {x_r} noisy=0
fz VSS Z vxs {copy}
rz Z VSS {z_r}
rb IBIAS VSS 10k noisy=0
.ends ccii
