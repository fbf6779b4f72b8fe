switch on-resistance, CMOS transmission gate, SG13G2

* CORNER, TEMPERATURE AND SUPPLY
* corner.spice is written into the run folder by the driver
.include corner.spice
.temp {temperature}

* SUPPLY
vsupply vdd 0 {supply}

* NODE AND DIFFERENCE
vnode near 0 0.60
vdifference far near 10m

* SENSE PER DEVICE
vsensenmos nearnmos near 0
vsensepmos nearpmos near 0

* SWITCH
xnmos far vdd nearnmos 0 sg13_lv_nmos w=2u l=0.13u
xpmos far 0 nearpmos vdd sg13_lv_pmos w=4u l=0.13u

.control
set num_threads=1
foreach node 0.60
  alter vnode dc=$node
  op
  let nmos = i(vsensenmos)
  let pmos = i(vsensepmos)
  let resistance = 0.01 / (nmos + pmos)
  echo "result node $node resistance $&resistance nmos $&nmos pmos $&pmos"
end
.endc

.end
