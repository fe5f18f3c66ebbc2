* loadmodel delay-matched pin capacitance {{stage}}: {{kit}} {{corner}}
* Every case is its own driver instance with its own source, wire and load,
* so one transient takes both output edges.
{{library}}
.temp {{temperature}}

* ---- supplies ---------------------------------------------------------------
vsupply vdd 0 {{vdd}}
vground vss 0 0

* ---- drivers ----------------------------------------------------------------
{{instances}}

.control
set noaskquit
{{points}}
.endc
.end
*@ driver
* {{point}}: {{cell}} output {{edge}}
vin{{id}} in{{id}} 0 pwl(0 {{from}} {{ramp_start}} {{from}} {{ramp_end}} {{to}})
xdriver{{id}} {{nodes}} {{cell}}
cwire{{id}} net{{id}} 0 {{wire}}
.save v(in{{id}}) v(net{{id}})
*@ receiver
xreceiver{{id}}_{{index}} {{nodes}} {{cell}}
cload{{id}}_{{index}} load{{id}}_{{index}} 0 {{load}}
*@ lumped
cmatch{{id}} net{{id}} 0 {{capacitance}}
*@ transient
tran {{step}} {{stop}} 0 {{step}}
*@ delay_rise_positive_unate
meas tran m{{id}}_delay trig v(in{{id}}) val={{input}} rise=1 targ v(net{{id}}) val={{output}} rise=1
*@ delay_fall_positive_unate
meas tran m{{id}}_delay trig v(in{{id}}) val={{input}} fall=1 targ v(net{{id}}) val={{output}} fall=1
*@ delay_rise_negative_unate
meas tran m{{id}}_delay trig v(in{{id}}) val={{input}} fall=1 targ v(net{{id}}) val={{output}} rise=1
*@ delay_fall_negative_unate
meas tran m{{id}}_delay trig v(in{{id}}) val={{input}} rise=1 targ v(net{{id}}) val={{output}} fall=1
*@ slew_rise
meas tran m{{id}}_slew trig v(net{{id}}) val={{lower}} rise=1 targ v(net{{id}}) val={{upper}} rise=1
*@ slew_fall
meas tran m{{id}}_slew trig v(net{{id}}) val={{upper}} fall=1 targ v(net{{id}}) val={{lower}} fall=1
*@ result_reference
echo RESULT point={{point}} delay=$&m{{id}}_delay slew=$&m{{id}}_slew
*@ result_lumped
echo RESULT point={{point}} delay=$&m{{id}}_delay
