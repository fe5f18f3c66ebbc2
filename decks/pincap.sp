* loadmodel pin capacitance, {{route}} route: {{kit}} {{corner}} at {{slew}} s
* Every pin is its own instance with its own source, so one transient takes
* the rising and the falling edge of all of them at one input slew.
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
*@ pin_ramp
* {{point}}
vpin{{id}} pin{{id}} 0 pwl(0 0 {{rise_start}} 0 {{rise_end}} {{vdd}} {{fall_start}} {{vdd}} {{fall_end}} 0)
x{{id}} {{nodes}} {{cell}}
cout{{id}} out{{id}} 0 {{load}}
fcharge{{id}} 0 charge{{id}} vpin{{id}} {{gain}}
ccharge{{id}} charge{{id}} 0 {{integrator}}
rcharge{{id}} charge{{id}} 0 {{leak}}
.save v(pin{{id}}) v(charge{{id}})

*@ pin_series
* {{point}}
vsource{{id}} source{{id}} 0 pwl(0 0 {{rise_start}} 0 {{rise_end}} {{vdd}} {{fall_start}} {{vdd}} {{fall_end}} 0)
vsense{{id}} source{{id}} middle{{id}} 0
rseries{{id}} middle{{id}} pin{{id}} {{ohms}}
x{{id}} {{nodes}} {{cell}}
cout{{id}} out{{id}} 0 {{load}}
fcharge{{id}} 0 charge{{id}} vsense{{id}} {{gain}}
ccharge{{id}} charge{{id}} 0 {{integrator}}
rcharge{{id}} charge{{id}} 0 {{leak}}
.save v(pin{{id}}) v(charge{{id}})

*@ pin_ramp_off
* {{point}}, driver off
vpin{{id}} pin{{id}} 0 pwl(0 0 {{rise_start}} 0 {{rise_end}} {{vdd}} {{fall_start}} {{vdd}} {{fall_end}} 0)
x{{id}} {{nodes}} {{cell}}
fcharge{{id}} 0 charge{{id}} vpin{{id}} {{gain}}
ccharge{{id}} charge{{id}} 0 {{integrator}}
rcharge{{id}} charge{{id}} 0 {{leak}}
.save v(pin{{id}}) v(charge{{id}})

*@ pin_series_off
* {{point}}, driver off
vsource{{id}} source{{id}} 0 pwl(0 0 {{rise_start}} 0 {{rise_end}} {{vdd}} {{fall_start}} {{vdd}} {{fall_end}} 0)
vsense{{id}} source{{id}} middle{{id}} 0
rseries{{id}} middle{{id}} pin{{id}} {{ohms}}
x{{id}} {{nodes}} {{cell}}
fcharge{{id}} 0 charge{{id}} vsense{{id}} {{gain}}
ccharge{{id}} charge{{id}} 0 {{integrator}}
rcharge{{id}} charge{{id}} 0 {{leak}}
.save v(pin{{id}}) v(charge{{id}})

*@ transient
tran {{step}} {{stop}} 0 {{step}}
*@ charge
* The source current is integrated on charge<id>, so the charge at each
* crossing of the pin is read by interpolation, not cut at a time point. The
* first part runs to the half-swing crossing, the second on to the slew
* threshold the edge ends at.
meas tran c{{id}}_tr when v(pin{{id}})={{half}} rise=1
meas tran c{{id}}_tf when v(pin{{id}})={{half}} fall=1
meas tran c{{id}}_ur when v(pin{{id}})={{upper}} rise=1
meas tran c{{id}}_lf when v(pin{{id}})={{lower}} fall=1
meas tran c{{id}}_q0r find v(charge{{id}}) at={{rise_start}}
meas tran c{{id}}_q1r find v(charge{{id}}) at=$&c{{id}}_tr
meas tran c{{id}}_q2r find v(charge{{id}}) at=$&c{{id}}_ur
meas tran c{{id}}_q0f find v(charge{{id}}) at={{fall_start}}
meas tran c{{id}}_q1f find v(charge{{id}}) at=$&c{{id}}_tf
meas tran c{{id}}_q2f find v(charge{{id}}) at=$&c{{id}}_lf
echo RESULT point={{point}} cross_rise=$&c{{id}}_tr cross_fall=$&c{{id}}_tf start_rise=$&c{{id}}_q0r end_rise=$&c{{id}}_q1r start_fall=$&c{{id}}_q0f end_fall=$&c{{id}}_q1f slew_rise=$&c{{id}}_ur slew_fall=$&c{{id}}_lf late_rise=$&c{{id}}_q2r late_fall=$&c{{id}}_q2f
