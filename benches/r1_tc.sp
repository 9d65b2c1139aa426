* temperature drift of R1 (res_r1_comp) at every code from -40 C to 125 C
* The corner sets the process and the resistor parameters. Each operating point below sets its own temperature
* with 'option temp', which replaces the corner's for that point, so every corner is swept over the same
* temperatures and 27 C is the reference. Rprobe carries tc1 = 1e-3 on its own line, and benches/r1_tc.py
* refuses a run in which its resistance does not follow each temperature of the sweep.
* R1 has VDD/2 across it from T0, as at code 31, and each segment is the drop between its own taps over the
* current read at T0; code k is T0 to T(k+1).
Vr1 r32 0 {vdd/2}
Vr1sense r0 0 0
Xr1 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 0 res_r1_comp
Iprobe 0 probe 1m
Rprobe probe 0 1k tc1=1e-3

.control
set num_threads=1
foreach celsius -40 -15 10 27 50 75 100 125
  option temp = $celsius
  op
  let ir1 = i(Vr1sense)
  let ohm = v(probe) / 1m
  echo "probe at $celsius C $&ohm"
  let k = 0
  while k < 32
    let next = k + 1
    let ohm = (v(r$&next) - v(r$&k)) / ir1
    echo "r1 at $celsius C segment $&k $&ohm"
    let k = k + 1
  end
end
.endc
.end
