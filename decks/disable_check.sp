* loadmodel disable bench: {{kit}} {{corner}}
* Every port of each instance has its own source, and the current out of Z
* is taken from the others by Kirchhoff's current law, not from the source
* that holds Z.
{{library}}
.temp {{temperature}}

* ---- instances --------------------------------------------------------------
{{instances}}

.control
set noaskquit
tran {{step}} {{stop}} 0 {{step}}
{{points}}
.endc
.end
*@ instance
* {{point}}: {{cell}}/{{pin}} to {{output}}, {{edge}} at {{slew}} s
x{{id}} {{nodes}} {{cell}}
vhold{{id}} {{output_node}} 0 {{level}}
.save i(vhold{{id}})

*@ enable_source
venable{{id}} {{node}} 0 pwl(0 0 {{rise_start}} 0 {{rise_end}} {{vdd}})
.save v({{node}}) i(venable{{id}})

*@ held_source
vport{{id}}_{{port}} {{node}} 0 {{level}}
.save i(vport{{id}}_{{port}})

*@ sum_start
let out{{id}} = -i(venable{{id}})
*@ sum_port
let out{{id}} = out{{id}} - i(vport{{id}}_{{port}})
*@ measure
meas tran k{{id}}_before find out{{id}} at={{rise_start}}
meas tran k{{id}}_held find i(vhold{{id}}) at={{rise_start}}
meas tran k{{id}}_input when v({{enable_node}})={{input_rise}} rise=1
let k{{id}}_level = {{fraction}} * k{{id}}_before
meas tran k{{id}}_off when out{{id}}=$&k{{id}}_level {{towards_zero}}=1 td={{rise_start}}
meas tran k{{id}}_after find out{{id}} at={{end}}
echo RESULT point={{point}} before=$&k{{id}}_before held=$&k{{id}}_held input=$&k{{id}}_input off=$&k{{id}}_off after=$&k{{id}}_after
