* logic_inv switching threshold, delay into 50 fF, drive currents and output capacitance
Vdd vdd 0 {vdd}
Vs s 0 0
Ein ind 0 s 0 {vdd}
Xdc ind outd vdd 0 logic_inv
Vin in 0 pulse(0 {vdd} 1n 20p 20p 5n 10n)
Xtr in out vdd 0 logic_inv
Cload out 0 50f
Vhn hn 0 dc {vdd} ac 1
Xn vdd hn vdd 0 logic_inv
Vhp hp 0 dc 0 ac 1
Xp 0 hp vdd 0 logic_inv

.control
set num_threads=1
op
let vdd_v = v(vdd)
let in_ma = -i(Vhn) * 1e3
let ip_ma = i(Vhp) * 1e3
set vdd_v = $&vdd_v
set in_ma = $&in_ma
set ip_ma = $&ip_ma
echo "in_ma = $in_ma"
echo "ip_ma = $ip_ma"
ac lin 1 1e8 1e8
let cout_ff = -(imag(i(Vhn)) + imag(i(Vhp))) / (4 * pi * 1e8) * 1e15
set cout_ff = $&cout_ff
echo "cout_ff = $cout_ff"
dc Vs 0 1 1e-4
meas dc vm_frac when v(outd)=v(ind)
let vm_v = vm_frac * $vdd_v
echo "vm_v = $&vm_v"
tran 2p 12n
let half = $vdd_v / 2
meas tran tphl trig v(in) val=$&half rise=1 targ v(out) val=$&half fall=1
meas tran tplh trig v(in) val=$&half fall=1 targ v(out) val=$&half rise=1
let tphl_ns = tphl * 1e9
let tplh_ns = tplh * 1e9
let tpd_ns = (tphl_ns + tplh_ns + abs(tphl_ns - tplh_ns)) / 2
let tphl_hand_ns = (50 + $cout_ff) * 1e-15 * $vdd_v / (2 * $in_ma * 1e-3) * 1e9
let tplh_hand_ns = (50 + $cout_ff) * 1e-15 * $vdd_v / (2 * $ip_ma * 1e-3) * 1e9
echo "tphl_ns = $&tphl_ns"
echo "tplh_ns = $&tplh_ns"
echo "tpd_ns = $&tpd_ns"
echo "tphl_hand_ns = $&tphl_hand_ns"
echo "tplh_hand_ns = $&tplh_hand_ns"
.endc
.end
