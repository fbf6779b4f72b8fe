scamp linear settling, closed-loop half-circuit macromodel
.include half_circuit.sp
xamplifier input summing summing out half_circuit
* small step, far inside the first stage's linear range
vstep input 0 pwl(0 0 1p {step})
.control
set num_threads=1
tran {time_step} {stop} 0 {time_step}
let final = v(out)[length(v(out)) - 1]
let deviation = abs(v(out) / final - 1)
meas tran settle when deviation={accuracy} cross=last
echo "result final_v $&final"
echo "result settle_s $&settle"
.endc
.end
