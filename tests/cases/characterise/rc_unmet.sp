rc step whose measure is never met
v1 in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 10n
meas tran settle when v(out)=2 rise=1
quit
.endc
.end
