* inverter instance without its cell library
v1 a 0 pulse(0 1 100p 10p 10p 1n 2n)
x1 a y sky130_fd_sc_hd__inv_9
.control
tran 1p 2n
meas tran rise trig v(a) val=0.5 rise=1 targ v(y) val=0.5 fall=1
echo RESULT point=p0 t=$&rise
.endc
.end
