G2 of one common-source stage: N6 loaded by P5, the output held at mid-supply by a slow loop
.include models.spice
.temp {temperature}

vsupply vdd 0 dc {vdd}
vload load_gate 0 dc {load_gate}
vmiddle middle 0 dc {middle}
vinput input 0 dc 0 ac 1

* loop on N6's gate, kept between the rails: thousands at DC, open above a microhertz
bloop error 0 v = {half_supply} * (1 + tanh(1e4 * (v(output) - v(middle))))
rloop error gate 1e6
cloop input gate 1
.nodeset v(gate)={gate_guess} v(output)={middle}
{amplifier}
{load}

.control
op
let output_dc = v(output)
let gate_dc = v(gate)
echo "result output $&output_dc gate $&gate_dc"
ac lin 1 1k 1k
let gain_real = real(v(output) / v(gate))
let gain_imaginary = imag(v(output) / v(gate))
echo "result gain_real $&gain_real gain_imaginary $&gain_imaginary"
.endc
.end
