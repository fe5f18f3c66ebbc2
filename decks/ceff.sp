* loadmodel Ceff {{stage}}: {{kit}} {{corner}} part {{part}}
* Every net, driver arc and output edge has its own instances, sources and
* loads, and each transient takes one input slew of every instance.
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
*@ label
* {{text}}
*@ source
v{{name}} {{node}} 0 pwl(0 {{level}} 1 {{level}})
*@ cell
x{{name}} {{nodes}} {{cell}}
*@ series_driver
r{{name}} {{input}} {{output}} {{ohms}}
*@ sense
v{{name}} {{output}} {{load}} 0
*@ charge
* The sense current is integrated on its own capacitor, so the charge up to a
* crossing is read by interpolation and not cut at the nearest time point.
f{{name}}_charge 0 {{name}}_charge v{{name}} 1
c{{name}}_charge {{name}}_charge 0 {{integrator}}
r{{name}}_charge {{name}}_charge 0 1e15
*@ pi
c{{name}}_near {{load}} 0 {{c1}}
r{{name}} {{load}} {{name}}_far {{r}}
c{{name}}_far {{name}}_far 0 {{c2}}
*@ ladder
c{{name}}_near {{load}} 0 {{c1}}
r{{name}}_first {{load}} {{name}}_middle {{r1}}
c{{name}}_middle {{name}}_middle 0 {{c2}}
r{{name}} {{name}}_middle {{name}}_far {{r2}}
c{{name}}_far {{name}}_far 0 {{c3}}
*@ late
* Once the far end has crossed half the swing the receivers draw their
* second-part capacitance. Its excess over the first part is v({{name}}_late)
* in fF. The current is that of a capacitor switched in at the crossing, and
* the slope comes from a 1 fF copy of the far end, because ngspice's ddt() in
* a B source keeps no state past the first transient of a deck.
v{{name}}_late {{name}}_late 0 {{extra}}
e{{name}}_copy {{name}}_copy 0 {{far}} 0 1
v{{name}}_slope {{name}}_copy {{name}}_unit 0
c{{name}}_unit {{name}}_unit 0 1e-15
b{{name}}_late {{far}} 0 i=v({{name}}_late)*i(v{{name}}_slope)*u({{direction}}*(v({{far}})-{{half}}))
*@ far_model
* H'(s) of load pin {{pin}}, sensing the cell output
x{{name}} {{drive}} {{far}} 0 {{subcircuit}}
*@ lumped
c{{name}} {{load}} 0 {{capacitance}}
*@ hold
s{{name}} {{node}} {{rail}} {{control}} 0 loadmodel_hold
*@ hold_model
* A hold switch is closed while its control is above vt and open at 0 V. It
* is 1 ohm on so a held node stays at its rail while the cell output, until
* its first clock edge has stored the level, may still drive the other way.
.model loadmodel_hold sw vt={{threshold}} vh=0 ron=1 roff=1e12
*@ save
.save v({{input}}) v({{output}})
*@ save_charge
.save v({{input}}) v({{output}}) v({{sense}}_charge)
*@ save_pin
.save v({{node}})
*@ wave
alter @v{{source}}[pwl] = [ {{wave}} ]
*@ capacitor
alter c{{name}} = {{capacitance}}
*@ pi_values
alter c{{name}}_near = {{c1}}
alter r{{name}} = {{r}}
alter c{{name}}_far = {{c2}}
alter v{{name}}_late = {{extra}}
*@ ladder_values
alter c{{name}}_near = {{c1}}
alter r{{name}}_first = {{r1}}
alter c{{name}}_middle = {{c2}}
alter r{{name}} = {{r2}}
alter c{{name}}_far = {{c3}}
alter v{{name}}_late = {{extra}}
*@ late_value
alter v{{name}}_late = {{extra}}
*@ transient
tran {{step}} {{stop}} 0 {{step}}
*@ measure_delay
meas tran {{tag}}_delay trig v({{input}}) val={{input_level}} {{input_edge}}=1 td={{start}} targ v({{output}}) val={{output_level}} {{output_edge}}=1 td={{start}}
meas tran {{tag}}_slew trig v({{output}}) val={{slew_first}} {{output_edge}}=1 td={{start}} targ v({{output}}) val={{slew_second}} {{output_edge}}=1 td={{start}}
meas tran {{tag}}_initial find v({{output}}) at={{start}}
echo RESULT point={{point}} delay=$&{{tag}}_delay slew=$&{{tag}}_slew initial=$&{{tag}}_initial
*@ measure_charge
meas tran {{tag}}_delay trig v({{input}}) val={{input_level}} {{input_edge}}=1 td={{start}} targ v({{output}}) val={{output_level}} {{output_edge}}=1 td={{start}}
meas tran {{tag}}_cross when v({{output}})={{output_level}} {{output_edge}}=1 td={{start}}
meas tran {{tag}}_before find v({{sense}}_charge) at={{start}}
meas tran {{tag}}_after find v({{sense}}_charge) at=$&{{tag}}_cross
meas tran {{tag}}_initial find v({{output}}) at={{start}}
echo RESULT point={{point}} delay=$&{{tag}}_delay initial=$&{{tag}}_initial charge_start=$&{{tag}}_before charge_end=$&{{tag}}_after
*@ measure_pi
meas tran {{tag}}_delay trig v({{input}}) val={{input_level}} {{input_edge}}=1 td={{start}} targ v({{output}}) val={{output_level}} {{output_edge}}=1 td={{start}}
meas tran {{tag}}_slew trig v({{output}}) val={{slew_first}} {{output_edge}}=1 td={{start}} targ v({{output}}) val={{slew_second}} {{output_edge}}=1 td={{start}}
meas tran {{tag}}_cross when v({{output}})={{output_level}} {{output_edge}}=1 td={{start}}
meas tran {{tag}}_before find v({{sense}}_charge) at={{start}}
meas tran {{tag}}_after find v({{sense}}_charge) at=$&{{tag}}_cross
meas tran {{tag}}_initial find v({{output}}) at={{start}}
echo RESULT point={{point}} delay=$&{{tag}}_delay slew=$&{{tag}}_slew initial=$&{{tag}}_initial charge_start=$&{{tag}}_before charge_end=$&{{tag}}_after
*@ measure_pin
meas tran {{tag}}_far trig v({{input}}) val={{input_level}} {{input_edge}}=1 td={{start}} targ v({{pin}}) val={{output_level}} {{output_edge}}=1 td={{start}}
meas tran {{tag}}_wire trig v({{output}}) val={{output_level}} {{output_edge}}=1 td={{start}} targ v({{pin}}) val={{output_level}} {{output_edge}}=1 td={{start}}
meas tran {{tag}}_slew trig v({{pin}}) val={{slew_first}} {{output_edge}}=1 td={{start}} targ v({{pin}}) val={{slew_second}} {{output_edge}}=1 td={{start}}
meas tran {{tag}}_initial find v({{pin}}) at={{start}}
echo RESULT point={{point}} far_delay=$&{{tag}}_far wire_delay=$&{{tag}}_wire far_slew=$&{{tag}}_slew initial=$&{{tag}}_initial
*@ clear
destroy all
