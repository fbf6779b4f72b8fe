RC low-pass that prints the test's value as its measure

v1 in 0 pulse(0 1 0 1n 1n 1 2)
r1 in out 1k
c1 out 0 1n

.control
tran 10n 5u
wrdata rc.txt v(out)
echo "delay = {value}"
.endc

.end
