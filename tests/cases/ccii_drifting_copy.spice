* ccii stand-in whose X is held to Y through rx and whose copy to Z falls by drift per second
.subckt ccii X Y Z IBIAS VDD VSS
vsense Y xs 0
rx xs X {rx}
bz VSS Z i = (1 - {drift} * time) * i(vsense)
rgn GN VSS 1meg
rb IBIAS VSS 10k
.ends ccii
