RC low-pass whose measure waits for a level the output never reaches

v1 in 0 pulse(0 1 0 1n 1n 1 2)
r1 in out 1k
c1 out 0 1n

.control
tran 10n 5u
meas tran delay when v(out)=5
wrdata rc.txt v(out)
.endc

.end
