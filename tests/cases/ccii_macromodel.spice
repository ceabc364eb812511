* CCII macromodel of the CCII thesis (section 3.3.2.1) with known port values,
* a stand-in for the transistor cell when the benches are tested
* port values come from .param lines: beta, alpha, rx, cx, rz, cz, cy, and the
* pole frequencies f_beta and f_alpha of the voltage and current gains
.subckt ccii X Y Z IBIAS VDD VSS
ry Y 0 1e12
cy Y 0 {cy}
rbias IBIAS VSS 10k
* beta through a one-ohm RC pole
eyin yp 0 Y 0 1
rypole yp yq 1
cypole yq 0 {1 / (6.283185307 * f_beta)}
ebuf xi 0 yq 0 {beta}
vsense xi xs 0
rxs xs X {rx}
cxs xs X {cx}
* current into X leaves through vsense, and alpha times it, through a one-ohm RC
* pole, is drawn into Z from outside
fcopy 0 za vsense 1
rzpole za 0 1
czpole za 0 {1 / (6.283185307 * f_alpha)}
gcopy 0 Z za 0 {alpha}
* Z impedance returned to Y, which every bench holds at VCM, so Z carries no DC leak
rzs Z Y {rz}
czs Z Y {cz}
.ends ccii
