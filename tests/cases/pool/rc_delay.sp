* rc delay for the pool tests
.param res=1k
v1 a 0 pulse(0 1 100p 10p 10p 1n 2n)
r1 a b {res}
c1 b 0 10f
.control
tran 1p 2n
meas tran rise trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
meas tran fall trig v(a) val=0.5 fall=1 targ v(b) val=0.5 fall=1
echo RESULT point=p0 t=$&rise
echo RESULT point=p1 t=$&fall
.endc
.end
