scamp loop gain, half-circuit macromodel broken at the first stage's control
.include half_circuit.sp
xamplifier 0 summing gate out half_circuit
vbreak gate 0 dc 0 ac 1
* loop gain T = -v(summing) / v(gate)
eloop loop 0 summing 0 -1
.control
set num_threads=1
ac dec 200 1 1e12
let phase_deg = 180 / pi * cph(v(loop))
meas ac crossover when vdb(loop)=0
meas ac crossover_phase find phase_deg at=crossover
let margin = 180 + crossover_phase
echo "result crossover_hz $&crossover"
echo "result margin_deg $&margin"
.endc
.end
