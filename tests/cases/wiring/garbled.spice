* a Cw line without its value
.subckt garbled X VSS
Cw0 X VSS
.ends garbled
