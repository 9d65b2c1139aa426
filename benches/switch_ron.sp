* bridge switch on-resistance, gate at VDD, 50 mV across the channel
Vdd vdd 0 {vdd}
Vdn dn 0 0.05
Xn dn vdd 0 0 bsw_n_driver
Vdp dp 0 {vdd - 0.05}
Xp dp 0 vdd vdd bsw_p_driver

.control
op
let rn = 0.05 / (-i(Vdn))
let rp = 0.05 / i(Vdp)
echo "rn_ohm = $&rn"
echo "rp_ohm = $&rp"
.endc
.end
