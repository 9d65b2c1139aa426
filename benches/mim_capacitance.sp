* capacitance between the plates of every capacitor of the gallery's MIM arrays
Vt t 0 dc {vdd/2} ac 1
Vramp bramp 0 0
Xramp t bramp 0 mim_ramp
Vba ba 0 0
Vbb bb 0 0
Xint t ba t bb 0 mim_integrator

.control
set num_threads=1
ac lin 1 1e5 1e5
let c_ramp = imag(i(Vramp)) / (2 * pi * 1e5) * 1e12
let c_int_a = imag(i(Vba)) / (2 * pi * 1e5) * 1e12
let c_int_b = imag(i(Vbb)) / (2 * pi * 1e5) * 1e12
echo "ramp_pf = $&c_ramp"
echo "integrator_a_pf = $&c_int_a"
echo "integrator_b_pf = $&c_int_b"
.endc
.end
