* X couples more to Y than to Z
.subckt larger_y X Y Z VSS
Cw0 X Y 2f
Cw1 X Z 1f
.ends larger_y
