* resistance of the binary ladder res_ladder_bin5 and of R1 (res_r1_comp) at every code
Vbin b5 0 {vdd/2}
Vbinsense b0 0 0
Xbin b0 b1 b2 b3 b4 b5 0 res_ladder_bin5
* R1 has VDD/2 across the whole string, where the oscillator puts it across T0 to T(k+1) alone, so every code but
* 31 runs here at a lower voltage than in use, which only the voltage coefficient of the res_xhigh_po body sees
Vr1 r32 0 {vdd/2}
Vr1sense r0 0 0
Xr1 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 0 res_r1_comp

.control
set num_threads=1
op
let ibin = i(Vbinsense)
let ir1 = i(Vr1sense)

* segment k, taps k to k+1
let k = 0
while k < 5
  let next = k + 1
  let ohm = (v(b$&next) - v(b$&k)) / ibin
  echo "bin_segment_$&k = $&ohm"
  let k = k + 1
end

let k = 0
while k < 32
  let next = k + 1
  let ohm = (v(r$&next) - v(r$&k)) / ir1
  echo "r1_segment_$&k = $&ohm"
  let k = k + 1
end
.endc
.end
