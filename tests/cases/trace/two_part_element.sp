* loadmodel hand check: a two-part receiver element charged through one resistor
* The element is filled in from the Ceff and full-tree deck fragments, so
* the check runs the product's own element lines.
.temp 25

vstep drive 0 pwl(0 {{from}} {{at}} {{from}} {{after}} {{to}})
rseries drive pin {{ohms}}
{{element}}
.control
set noaskquit
tran {{step}} {{stop}} 0 {{step}}
meas tran half when v(pin)={{half}} {{edge}}=1
meas tran far when v(pin)={{far}} {{edge}}=1
echo RESULT point=step half=$&half far=$&far
.endc
.end
