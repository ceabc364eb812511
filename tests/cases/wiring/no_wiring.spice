* resistors only
.subckt no_wiring X VSS
Rw0 X__n1 X__n2 10
.ends no_wiring
