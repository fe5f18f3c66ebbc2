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

*@ clocked
* {{arc}} to {{output}}, clocked, cleared at the operating point
vin{{id}} in{{id}} 0 pwl(0 0 1 0)
vdata{{id}} data{{id}} 0 pwl(0 0 1 0)
vclear{{id}} clear{{id}} 0 pwl(0 0 1 0)
x{{id}} {{nodes}} {{cell}}
cload{{id}} out{{id}} 0 1e-15
.save v(in{{id}}) v(out{{id}})

*@ reset
* {{arc}} to {{output}}, from a clocked level held through a switch
vin{{id}} in{{id}} 0 pwl(0 {{vdd}} 1 {{vdd}})
vclock{{id}} clock{{id}} 0 pwl(0 0 1 0)
vhold{{id}} hold{{id}} 0 pwl(0 0 1 0)
x{{id}} {{nodes}} {{cell}}
cload{{id}} out{{id}} 0 1e-15
shold{{id}} out{{id}} {{rail}} hold{{id}} 0 loadmodel_hold
.save v(in{{id}}) v(out{{id}})

*@ hold_model
* The hold switch is 1 ohm on, so the output stays at the rail it is held
* to while the cell, until its clock edge has stored the level, may still
* drive the other way.
.model loadmodel_hold sw vt=0.5 vh=0 ron=1 roff=1e12

*@ idle
alter @vin{{id}}[pwl] = [ 0 0 1 0 2 0 3 0 4 0 ]
*@ idle_enable
alter @vin{{id}}[pwl] = [ 0 {{vdd}} 1 {{vdd}} 2 {{vdd}} ]
*@ idle_clocked
alter @vin{{id}}[pwl] = [ 0 0 1 0 ]
alter @vdata{{id}}[pwl] = [ 0 0 1 0 ]
alter @vclear{{id}}[pwl] = [ 0 0 1 0 ]
*@ idle_reset
alter @vin{{id}}[pwl] = [ 0 {{vdd}} 1 {{vdd}} ]
alter @vclock{{id}}[pwl] = [ 0 0 1 0 ]
alter @vhold{{id}}[pwl] = [ 0 0 1 0 ]
*@ drive_clocked
alter cload{{id}} = {{load}}
alter @vclear{{id}}[pwl] = [ 0 0 {{release_start}} 0 {{release_end}} {{vdd}} ]
alter @vdata{{id}}[pwl] = [ 0 {{vdd}} {{data_start}} {{vdd}} {{data_end}} 0 ]
alter @vin{{id}}[pwl] = [ 0 0 {{rise_start}} 0 {{rise_end}} {{vdd}} {{back_start}} {{vdd}} {{back_end}} 0 {{second_start}} 0 {{second_end}} {{vdd}} ]
*@ drive_reset
alter cload{{id}} = {{load}}
alter @vclock{{id}}[pwl] = [ 0 0 {{clock_start}} 0 {{clock_end}} {{vdd}} {{clock_back_start}} {{vdd}} {{clock_back_end}} 0 ]
alter @vhold{{id}}[pwl] = [ 0 1 {{open_start}} 1 {{open_end}} 0 ]
alter @vin{{id}}[pwl] = [ 0 {{vdd}} {{fall_start}} {{vdd}} {{fall_end}} 0 ]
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
*@ measure_clock_rise_first
meas tran a{{id}}_d1 trig v(in{{id}}) val={{input_rise}} rise=1 targ v(out{{id}}) val={{output_rise}} rise=1
meas tran a{{id}}_s1 trig v(out{{id}}) val={{lower_rise}} rise=1 targ v(out{{id}}) val={{upper_rise}} rise=1
meas tran a{{id}}_d2 trig v(in{{id}}) val={{input_rise}} rise=2 targ v(out{{id}}) val={{output_fall}} fall=1
meas tran a{{id}}_s2 trig v(out{{id}}) val={{upper_fall}} fall=1 targ v(out{{id}}) val={{lower_fall}} fall=1
*@ measure_clock_fall_first
meas tran a{{id}}_d1 trig v(in{{id}}) val={{input_rise}} rise=1 targ v(out{{id}}) val={{output_fall}} fall=1
meas tran a{{id}}_s1 trig v(out{{id}}) val={{upper_fall}} fall=1 targ v(out{{id}}) val={{lower_fall}} fall=1
meas tran a{{id}}_d2 trig v(in{{id}}) val={{input_rise}} rise=2 targ v(out{{id}}) val={{output_rise}} rise=1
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
*@ result_reset
meas tran a{{id}}_v0 find v(out{{id}}) at={{start}}
meas tran a{{id}}_v find v(out{{id}}) at={{end}}
echo RESULT point={{point}} d=$&a{{id}}_d s=$&a{{id}}_s v0=$&a{{id}}_v0 v=$&a{{id}}_v
*@ result
meas tran a{{id}}_v1 find v(out{{id}}) at={{second}}
meas tran a{{id}}_v2 find v(out{{id}}) at={{end}}
echo RESULT point={{point}} d1=$&a{{id}}_d1 s1=$&a{{id}}_s1 d2=$&a{{id}}_d2 s2=$&a{{id}}_s2 v1=$&a{{id}}_v1 v2=$&a{{id}}_v2
*@ cleanup
destroy all
