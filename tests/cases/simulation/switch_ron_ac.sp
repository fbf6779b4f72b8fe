switch on-resistance by AC, SKY130
.include corner.spice
.temp {temperature}
vsupply vdd 0 {supply}
vnode near 0 1.04
vfar far near dc 5m ac 1
vsensenmos nearnmos near 0
vsensepmos nearpmos near 0
{devices}
.control
set num_threads=1
ac lin 1 1k 1k
let resistance = 1 / mag(i(vfar))
print resistance
.endc
.end
