* CCII macromodel of the CCII thesis (section 3.3.2.1) with known port values,
* a stand-in for the transistor cell when the benches are tested
* port values come from .param lines: beta, alpha, rx, cx, rz, cz
.subckt ccii X Y Z IBIAS VDD VSS
ry Y 0 1e12
rbias IBIAS VSS 10k
ebuf xi 0 Y 0 {beta}
vsense xi xs 0
rxs xs X {rx}
cxs xs X {cx}
* current into X leaves through vsense, and alpha times it is drawn into Z from outside
fcopy 0 Z vsense {alpha}
* Z impedance returned to Y, which every bench holds at VCM, so Z carries no DC leak
rzs Z Y {rz}
czs Z Y {cz}
.ends ccii
