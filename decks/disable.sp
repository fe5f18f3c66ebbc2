* loadmodel three_state_disable {{stage}}: {{kit}} {{corner}} part {{part}}
* Z is held by an ideal source just inside the rail it was driven to, so the
* pin's own capacitance carries no current. Each transient takes one slew of
* every instance.
{{library}}
.temp {{temperature}}

* ---- supplies ---------------------------------------------------------------
vsupply vdd 0 {{vdd}}
vground vss 0 0

* ---- instances --------------------------------------------------------------
{{instances}}

.control
set noaskquit
{{points}}
.endc
.end
*@ hold
* {{arc}} to {{output}}, {{edge}} held at {{level}} V
vin{{id}} in{{id}} 0 pwl(0 0 1 0 2 0)
x{{id}} {{nodes}} {{cell}}
vhold{{id}} out{{id}} 0 {{level}}
.save v(in{{id}}) i(vhold{{id}})

*@ idle
alter @vin{{id}}[pwl] = [ 0 0 1 0 2 0 ]
*@ drive
alter @vin{{id}}[pwl] = [ 0 0 {{rise_start}} 0 {{rise_end}} {{vdd}} ]
*@ transient
tran {{step}} {{stop}} 0 {{step}}
*@ measure
* The enable pin couples current into Z through the cell, which can cross a
* level again after the turn-off, so each level is taken at its first
* crossing towards zero after the edge starts.
meas tran h{{id}}_before find i(vhold{{id}}) at={{rise_start}}
meas tran h{{id}}_input when v(in{{id}})={{input_rise}} rise=1
let h{{id}}_off_level = {{fraction}} * h{{id}}_before
let h{{id}}_upper_level = {{upper}} * h{{id}}_before
let h{{id}}_lower_level = {{lower}} * h{{id}}_before
meas tran h{{id}}_off when i(vhold{{id}})=$&h{{id}}_off_level {{towards_zero}}=1 td={{rise_start}}
meas tran h{{id}}_upper when i(vhold{{id}})=$&h{{id}}_upper_level {{towards_zero}}=1 td={{rise_start}}
meas tran h{{id}}_lower when i(vhold{{id}})=$&h{{id}}_lower_level {{towards_zero}}=1 td={{rise_start}}
meas tran h{{id}}_after find i(vhold{{id}}) at={{end}}
echo RESULT point={{point}} before=$&h{{id}}_before input=$&h{{id}}_input off=$&h{{id}}_off upper=$&h{{id}}_upper lower=$&h{{id}}_lower after=$&h{{id}}_after
*@ cleanup
destroy all
