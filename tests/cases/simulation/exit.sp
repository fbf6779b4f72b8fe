RC low-pass that runs well and then quits with exit code 3

v1 in 0 pulse(0 1 0 1n 1n 1 2)
r1 in out 1k
c1 out 0 1n

.control
tran 10n 5u
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
wrdata rc.txt v(out)
quit 3
.endc

.end
