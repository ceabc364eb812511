* a Cw value that is not a number
.subckt bad_value X VSS
Cw0 X VSS 2fF
.ends bad_value
