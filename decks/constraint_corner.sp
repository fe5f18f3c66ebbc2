* loadmodel constraint corners {{stage}}: {{kit}} {{corner}} part {{part}}
* One flip-flop with its clock, data and clear sources; each transient is one
* offset at one corner of a constraint table, after a prelude whose stored and
* old levels settle long before the searched edges. Q is sampled at fixed times.
{{library}}
.temp {{temperature}}

* ---- supplies ---------------------------------------------------------------
vsupply vdd 0 {{vdd}}
vground vss 0 0

* ---- cell -------------------------------------------------------------------
{{instances}}

.control
set noaskquit
{{points}}
.endc
.end
*@ cell
* {{cell}}, both outputs on the smallest load of their tables
vclock clock 0 pwl(0 0 1 0)
vdata data 0 pwl(0 0 1 0)
vclear clear 0 pwl(0 0 1 0)
x1 {{nodes}} {{cell}}
cq q 0 {{load}}
cqn qn 0 {{load}}
.save v(clock) v(data) v(clear) v(q)

*@ drive
alter @vclock[pwl] = [ {{clock}} ]
alter @vdata[pwl] = [ {{data}} ]
alter @vclear[pwl] = [ {{clear}} ]
*@ transient
tran {{step}} {{stop}} 0 {{step}}
*@ reference
meas tran c{{id}}_d trig v({{edge_node}}) val={{input}} td={{edge_after}} {{edge}}=1 targ v(q) val={{output}} td={{edge_after}} {{q_edge}}=1
*@ samples
meas tran c{{id}}_s find v(q) at={{stop_sample}}
meas tran c{{id}}_l min v(q) from={{window_start}} to={{stop_sample}}
meas tran c{{id}}_g max v(q) from={{window_start}} to={{stop_sample}}
*@ push_out
meas tran c{{id}}_p find v(q) at={{push_out}}
*@ result_reference
echo RESULT point={{point}} d=$&c{{id}}_d s=$&c{{id}}_s l=$&c{{id}}_l g=$&c{{id}}_g
*@ result_switch
echo RESULT point={{point}} p=$&c{{id}}_p s=$&c{{id}}_s l=$&c{{id}}_l g=$&c{{id}}_g
*@ result_keep
echo RESULT point={{point}} s=$&c{{id}}_s l=$&c{{id}}_l g=$&c{{id}}_g
*@ cleanup
destroy all
