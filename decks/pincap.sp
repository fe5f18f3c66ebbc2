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
*@ pin_ramp
* {{point}}
vpin{{id}} pin{{id}} 0 pwl(0 0 {{rise_start}} 0 {{rise_end}} {{vdd}} {{fall_start}} {{vdd}} {{fall_end}} 0)
x{{id}} {{nodes}} {{cell}}
cout{{id}} out{{id}} 0 {{load}}
.save v(pin{{id}}) i(vpin{{id}})

*@ pin_series
* {{point}}
vsource{{id}} source{{id}} 0 pwl(0 0 {{rise_start}} 0 {{rise_end}} {{vdd}} {{fall_start}} {{vdd}} {{fall_end}} 0)
vsense{{id}} source{{id}} middle{{id}} 0
rseries{{id}} middle{{id}} pin{{id}} {{ohms}}
x{{id}} {{nodes}} {{cell}}
cout{{id}} out{{id}} 0 {{load}}
.save v(pin{{id}}) i(vsense{{id}})

*@ transient
tran {{step}} {{stop}} 0 {{step}}
*@ window
meas tran c{{id}}_t20r when v(pin{{id}})={{low}} rise=1
meas tran c{{id}}_t80r when v(pin{{id}})={{high}} rise=1
meas tran c{{id}}_t80f when v(pin{{id}})={{high}} fall=1
meas tran c{{id}}_t20f when v(pin{{id}})={{low}} fall=1
*@ charge_ramp
meas tran c{{id}}_qr integ i(vpin{{id}}) from=$&c{{id}}_t20r to=$&c{{id}}_t80r
meas tran c{{id}}_qf integ i(vpin{{id}}) from=$&c{{id}}_t80f to=$&c{{id}}_t20f
echo RESULT point={{point}} q_rise=$&c{{id}}_qr q_fall=$&c{{id}}_qf
*@ charge_series
meas tran c{{id}}_qr integ i(vsense{{id}}) from=$&c{{id}}_t20r to=$&c{{id}}_t80r
meas tran c{{id}}_qf integ i(vsense{{id}}) from=$&c{{id}}_t80f to=$&c{{id}}_t20f
echo RESULT point={{point}} q_rise=$&c{{id}}_qr q_fall=$&c{{id}}_qf
