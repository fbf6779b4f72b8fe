* scamp half-circuit macromodel, filled in by tests/test_sizing_loop.py
* input: sampled input side of Ci; summing: feedback node; gate: first-stage control; out: output
.subckt half_circuit input summing gate out
* FEEDBACK NETWORK
cinput_side input summing {ci}
coutput_side summing out {co}
* the first stage's gate capacitance sits at the summing node, on either side of a loop break
cgate summing 0 {input_cap}
* only a DC path for the floating summing node; its pole is far below 1 Hz
rdc summing 0 1e15
* FIRST STAGE, non-inverting in this half so that the Miller stage inverts
gfirst 0 x1 gate 0 {gm1}
rfirst x1 0 {first_resistance}
cx1 x1 0 {x1_cap}
* MILLER BRANCH
cmiller x1 miller {c1}
rnulling miller out {rz}
* SECOND STAGE
gsecond out 0 x1 0 {gm6}
rsecond out 0 {second_resistance}
cload out 0 {load}
.ends half_circuit
