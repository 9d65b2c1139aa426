* temperature drift of R1 (res_r1_comp) at every code from -40 C to 125 C
Vr1 r32 0 {vdd/2}
Vr1sense r0 0 0
Xr1 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 r32 0 res_r1_comp
* tc1 from the simulator's tnom, so that benches/r1_tc.py can refuse a point that did not run at its temperature
Iprobe 0 probe 1m
Rprobe probe 0 1k tc1=1e-3

.control
set num_threads=1
* option temp replaces the corner's temperature, so every corner runs the same temperatures
foreach celsius -40 -15 10 27 50 75 100 125
  option temp = $celsius
  op
  let magnitude = abs($celsius)
  if $celsius < 0
    set label = m$&magnitude
  else
    set label = $celsius
  end
  * $label[] ends the variable's name, so that the figure's name can go on after it
  let ohm = v(probe) / 1m
  echo "probe_$label[]c_ohm = $&ohm"
  let ir1 = i(Vr1sense)
  let k = 0
  while k < 32
    let next = k + 1
    let ohm = (v(r$&next) - v(r$&k)) / ir1
    echo "r1_$label[]c_segment_$&k = $&ohm"
    let k = k + 1
  end
end
.endc
.end
