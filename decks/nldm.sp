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
*@ arc
* {{arc}} to {{output}}
vin{{id}} in{{id}} 0 pwl(0 0 1 0 2 0 3 0 4 0)
x{{id}} {{nodes}} {{cell}}
cload{{id}} out{{id}} 0 1e-15
.save v(in{{id}}) v(out{{id}})

*@ enable
* {{arc}} to {{output}}, enabled {{edge}} from the other rail
vin{{id}} in{{id}} 0 pwl(0 {{vdd}} 1 {{vdd}} 2 {{vdd}})
x{{id}} {{nodes}} {{cell}}
cload{{id}} out{{id}} 0 1e-15
.ic v(out{{id}})={{start}}
.save v(in{{id}}) v(out{{id}})

*@ idle
alter @vin{{id}}[pwl] = [ 0 0 1 0 2 0 3 0 4 0 ]
*@ idle_enable
alter @vin{{id}}[pwl] = [ 0 {{vdd}} 1 {{vdd}} 2 {{vdd}} ]
*@ drive_enable
alter cload{{id}} = {{load}}
alter @vin{{id}}[pwl] = [ 0 {{vdd}} {{fall_start}} {{vdd}} {{fall_end}} 0 ]
*@ drive
alter cload{{id}} = {{load}}
alter @vin{{id}}[pwl] = [ 0 0 {{rise_start}} 0 {{rise_end}} {{vdd}} {{fall_start}} {{vdd}} {{fall_end}} 0 ]
*@ transient
tran {{step}} {{stop}} 0 {{step}}
*@ measure_positive_unate
meas tran a{{id}}_d1 trig v(in{{id}}) val={{input_rise}} rise=1 targ v(out{{id}}) val={{output_rise}} rise=1
meas tran a{{id}}_s1 trig v(out{{id}}) val={{lower_rise}} rise=1 targ v(out{{id}}) val={{upper_rise}} rise=1
meas tran a{{id}}_d2 trig v(in{{id}}) val={{input_fall}} fall=1 targ v(out{{id}}) val={{output_fall}} fall=1
meas tran a{{id}}_s2 trig v(out{{id}}) val={{upper_fall}} fall=1 targ v(out{{id}}) val={{lower_fall}} fall=1
*@ measure_negative_unate
meas tran a{{id}}_d1 trig v(in{{id}}) val={{input_rise}} rise=1 targ v(out{{id}}) val={{output_fall}} fall=1
meas tran a{{id}}_s1 trig v(out{{id}}) val={{upper_fall}} fall=1 targ v(out{{id}}) val={{lower_fall}} fall=1
meas tran a{{id}}_d2 trig v(in{{id}}) val={{input_fall}} fall=1 targ v(out{{id}}) val={{output_rise}} rise=1
meas tran a{{id}}_s2 trig v(out{{id}}) val={{lower_rise}} rise=1 targ v(out{{id}}) val={{upper_rise}} rise=1
*@ measure_enable_rise
meas tran a{{id}}_d trig v(in{{id}}) val={{input_fall}} fall=1 targ v(out{{id}}) val={{output_rise}} rise=1
meas tran a{{id}}_s trig v(out{{id}}) val={{lower_rise}} rise=1 targ v(out{{id}}) val={{upper_rise}} rise=1
*@ measure_enable_fall
meas tran a{{id}}_d trig v(in{{id}}) val={{input_fall}} fall=1 targ v(out{{id}}) val={{output_fall}} fall=1
meas tran a{{id}}_s trig v(out{{id}}) val={{upper_fall}} fall=1 targ v(out{{id}}) val={{lower_fall}} fall=1
*@ result_enable
meas tran a{{id}}_v find v(out{{id}}) at={{end}}
echo RESULT point={{point}} d=$&a{{id}}_d s=$&a{{id}}_s v=$&a{{id}}_v
*@ result
meas tran a{{id}}_v1 find v(out{{id}}) at={{second}}
meas tran a{{id}}_v2 find v(out{{id}}) at={{end}}
echo RESULT point={{point}} d1=$&a{{id}}_d1 s1=$&a{{id}}_s1 d2=$&a{{id}}_d2 s2=$&a{{id}}_s2 v1=$&a{{id}}_v1 v2=$&a{{id}}_v2
*@ cleanup
destroy all
