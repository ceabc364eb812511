* three nets with scaled values, a continued Cw line and a capacitor within Z
.subckt hand X Z VSS
X0 X__label0xt1 gn__a_10_20t1 VSS__label5xt1 VSS__label5xt2 sg13_lv_nmos w=1u l=0.5u
Rw0 X__label0xn1 X__label0xn2 12.5
Cw0 X__label0xn1 VSS 2f
Cw1 X__label0xn2 VSS__label5xn1 1e-15
Cw2 X__label0xn1 gn__a_10_20n3 0.5F
Cw3 gn__a_10_20n3 VSS 3.0E-15
Cw4 Z Z__label2xn4 0.00025p
Cw5 X__label0xn2 Z 0.004p
cw6 GN__a_10_20n1 Z__label2xn4
+ 1.5f
.ends hand
