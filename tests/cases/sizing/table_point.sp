gm/Id table point: one finger of the table's width and the sized device, each twice for gm and gds
.include models.spice
.temp {temperature}

* gm copies take the gate excitation, gds copies the drain excitation
vgate gate 0 dc {gate}
vgate_ac gate_ac 0 dc {gate} ac 1
vbulk bulk 0 dc {bulk}
vone_gm one_gm_drain 0 dc {drain}
vone_gds one_gds_drain 0 dc {drain} ac 1
vwide_gm wide_gm_drain 0 dc {drain}
vwide_gds wide_gds_drain 0 dc {drain} ac 1
{one_gm}
{one_gds}
{wide_gm}
{wide_gds}

.control
op
let one_drain = i(vone_gm)
let wide_drain = i(vwide_gm)
echo "result one_drain $&one_drain wide_drain $&wide_drain"
ac lin 1 1k 1k
let one_gm = real(i(vone_gm))
let one_gds = real(i(vone_gds))
let wide_gm = real(i(vwide_gm))
let wide_gds = real(i(vwide_gds))
echo "result one_gm $&one_gm one_gds $&one_gds wide_gm $&wide_gm wide_gds $&wide_gds"
.endc
.end
