triode resistance of one NMOS and one PMOS at the shortest length, 10 mV across each
.include models.spice
.temp {temperature}

vsupply vdd 0 dc {vdd}
vnode node 0 dc {node}
* drains 10 mV above (NMOS) and below (PMOS) the node, which is each device's source
vdrop_nmos nmos_drain node dc {drop}
vdrop_pmos pmos_drain node dc -{drop}
{nmos}
{pmos}

.control
op
let nmos_current = i(vdrop_nmos)
let pmos_current = i(vdrop_pmos)
echo "result nmos_current $&nmos_current pmos_current $&pmos_current"
.endc
.end
