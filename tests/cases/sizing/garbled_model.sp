one device whose model name is garbled: the runner must raise
.include models.spice
.temp {temperature}

vgate gate 0 dc {gate}
vdrain drain 0 dc {drain}
{device}

.control
op
let drain_current = i(vdrain)
echo "result drain $&drain_current"
.endc
.end
