* logic_latch set, reset and hold for 100 ns each, 10 fF on Q and QB
Vdd vdd 0 {vdd}
Vs s 0 pulse(0 {vdd} 10n 50p 50p 2n 1)
Vr r 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 110n 0 110.05n {vdd} 112n {vdd} 112.05n 0)
Xl s r q qb vdd 0 logic_latch
Cq q 0 10f
Cqb qb 0 10f

.control
set num_threads=1
tran 5p 215n
let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
meas tran q_set find v(q) at=15n
meas tran qb_set find v(qb) at=15n
meas tran q_held_high find v(q) at=109n
meas tran q_reset find v(q) at=115n
meas tran qb_reset find v(qb) at=115n
meas tran q_held_low find v(q) at=214n
meas tran tset trig v(s) val=$&half rise=1 targ v(q) val=$&half rise=1 td=9n
meas tran treset trig v(r) val=$&half rise=2 targ v(q) val=$&half fall=1 td=109n
let set_ok = (q_set gt high) * (qb_set lt low)
let hold_high_ok = q_held_high gt high
let reset_ok = (q_reset lt low) * (qb_reset gt high)
let hold_low_ok = q_held_low lt low
let tset_ns = tset * 1e9
let treset_ns = treset * 1e9
echo "set_ok = $&set_ok"
echo "hold_high_ok = $&hold_high_ok"
echo "reset_ok = $&reset_ok"
echo "hold_low_ok = $&hold_low_ok"
echo "tset_ns = $&tset_ns"
echo "treset_ns = $&treset_ns"
.endc
.end
