* a capacitor that is not wiring
.subckt other_capacitor X VSS
Cw0 X VSS 1f
C1 X VSS 1p
.ends other_capacitor
