* class-A CCII with ideal bias currents beside known bias conductances
.subckt ccii_class_a Y X Z VDD VSS

* Y bias and the sink under M3
iby1 VDD Y 30u
rby1 VDD Y 250k
xm3 B B Y Y sg13_lv_pmos w=60u l=0.5u ng=4
iby2 B VSS 80u
rby2 B VSS 80k

* X follower
ibx VDD X 76u
rbx VDD X 50k
xm4 D B X X sg13_lv_pmos w=60u l=0.5u ng=4

* NMOS mirror to Z
xm1 D D VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xm2 Z D VSS VSS sg13_lv_nmos w=20u l=1u ng=4
ibz VDD Z 76u
rbz VDD Z 100k
.ends ccii_class_a
