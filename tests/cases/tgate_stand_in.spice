* tgate stand-in: a resistance between A and B while CK is above half VDD, with a bump of
* r_bump at the node voltage r_peak, and coupling capacitors from CK and from its complement to B
.param r_base = 50 r_bump = 0 r_peak = 0.6 r_width = 0.05 c_clock = 1a c_complement = 1a
.subckt tgate A B CK VDD VSS
eckb CKB VSS VDD CK 1
bswitch A B i = u(v(CK) - v(VDD) / 2) * v(A, B) / ({r_base} + {r_bump}
+ * exp(-((v(A) + v(B)) / 2 - {r_peak}) * ((v(A) + v(B)) / 2 - {r_peak}) / ({r_width} * {r_width})))
cclock CK B {c_clock}
ccomplement CKB B {c_complement}
.ends tgate
