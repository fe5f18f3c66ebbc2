* loadmodel pin capacitance, {{route}} route: {{kit}} {{corner}}
* Every pin is its own instance with its own source, so one transient takes
* the rising and the falling edge of all of them.
{{library}}
.temp {{temperature}}

* ---- supplies ---------------------------------------------------------------
vsupply vdd 0 {{vdd}}
vground vss 0 0

* ---- pins -------------------------------------------------------------------
{{instances}}

.control
set noaskquit
{{points}}
.endc
.end
