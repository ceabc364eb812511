* X couples more to Z than to Y
.subckt larger_z X Y Z VSS
Cw0 X Y 1f
Cw1 X Z 2f
.ends larger_z
