switch on-resistance, CMOS transmission gate, SKY130

* CORNER, TEMPERATURE AND SUPPLY
* corner.spice is written into the run folder by the driver
.include corner.spice
.temp {temperature}

* SUPPLY
vsupply vdd 0 {supply}

* NODE AND DIFFERENCE
vnode near 0 1.04
vdifference far near 10m

* SENSE PER DEVICE
vsensenmos nearnmos near 0
vsensepmos nearpmos near 0

* SWITCH
xnmos far vdd nearnmos 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xpmos far 0 nearpmos vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15

.control
set num_threads=1
foreach node 1.04 0.90
  alter vnode dc=$node
  op
  let nmos = i(vsensenmos)
  let pmos = i(vsensepmos)
  let resistance = 0.01 / (nmos + pmos)
  echo "result node $node resistance $&resistance nmos $&nmos pmos $&pmos"
end
.endc

.end
