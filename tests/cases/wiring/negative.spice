* a negative wiring capacitor
.subckt negative X VSS
Cw0 X VSS -2f
.ends negative
