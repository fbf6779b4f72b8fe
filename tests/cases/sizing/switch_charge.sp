charge one NMOS switch leaves on a held capacitor: alone, with a half-width and with a full-width dummy
.include models.spice
.temp {temperature}

* the main gate falls in one edge; the dummy gate rises in the next
vnode node 0 dc {node}
vclock clock 0 pwl(0 {vdd} {fall_start} {vdd} {fall_end} 0)
vinverse inverse 0 pwl(0 0 {fall_end} 0 {rise_end} {vdd})

* alone
rsource_alone node source_alone 1k
{main_alone}
chold_alone held_alone 0 {hold}

* half-width dummy
rsource_half node source_half 1k
{main_half}
{dummy_half}
chold_half held_half 0 {hold}

* full-width dummy
rsource_full node source_full 1k
{main_full}
{dummy_full}
chold_full held_full 0 {hold}

.control
tran {step} {stop} 0 {step}
meas tran before_alone avg v(held_alone) from={before_start} to={before_end}
meas tran after_alone avg v(held_alone) from={after_start} to={stop}
meas tran before_half avg v(held_half) from={before_start} to={before_end}
meas tran after_half avg v(held_half) from={after_start} to={stop}
meas tran before_full avg v(held_full) from={before_start} to={before_end}
meas tran after_full avg v(held_full) from={after_start} to={stop}
let step_alone = after_alone - before_alone
let step_half = after_half - before_half
let step_full = after_full - before_full
echo "result before_alone $&before_alone step_alone $&step_alone step_half $&step_half step_full $&step_full"
.endc
.end
