* ratio error of the two integrating capacitors of mim_integrator
Vta ta 0 dc {vdd/2} ac 1
Vtb tb 0 dc {vdd/2} ac 1
Vba ba 0 0
Vbb bb 0 0
Xint ta ba tb bb 0 mim_integrator

.control
set num_threads=1
ac lin 1 1e5 1e5
let ratio = (imag(i(Vba)) / imag(i(Vbb)) - 1) * 100
echo "ratio_error_pct = $&ratio"
.endc
.end
