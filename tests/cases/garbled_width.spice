* a MOS instance whose width cannot be read
.subckt broken D G S B
XM1 D G S B sg13_lv_nmos w=4x l=0.5u ng=4
.ends broken
