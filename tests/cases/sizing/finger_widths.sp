gm/Id tables at 2 and 8 um against one finger of each width and the sized device, drain currents only
.include models.spice
.temp {temperature}

vgate gate 0 dc {gate}
vbulk bulk 0 dc {bulk}
vtwo two_drain 0 dc {drain}
veight eight_drain 0 dc {drain}
vsized sized_drain 0 dc {drain}
{two}
{eight}
{sized}

.control
op
let two = i(vtwo)
let eight = i(veight)
let sized = i(vsized)
echo "result two $&two eight $&eight sized $&sized"
.endc
.end
