* loadmodel NLDM {{stage}}: {{kit}} {{corner}} part {{part}}
* Every arc is its own instance with its own source and load, and each
* transient takes one point of every arc that has one left.
{{library}}
.temp {{temperature}}

* ---- supplies ---------------------------------------------------------------
vsupply vdd 0 {{vdd}}
vground vss 0 0

* ---- arcs -------------------------------------------------------------------
{{instances}}

.control
set noaskquit
{{points}}
.endc
.end
