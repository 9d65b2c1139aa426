v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {r1.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -90 0 0 {name=l1 lab=vdd}
C {gnd.sym} -80 -50 0 0 {name=l2 lab=0}
C {lab_pin.sym} -80 -10 0 0 {name=l3 lab=b0}
C {lab_pin.sym} -80 30 0 0 {name=l4 lab=b1}
C {lab_pin.sym} -80 70 0 0 {name=l5 lab=b2}
C {lab_pin.sym} 80 -90 2 0 {name=l6 lab=b3}
C {lab_pin.sym} 80 -50 2 0 {name=l7 lab=b4}
C {lab_pin.sym} 80 -10 2 0 {name=l8 lab=force}
C {lab_pin.sym} 80 30 2 0 {name=l9 lab=sense}
C {vsource.sym} -400 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -400 -30 0 0 {name=l10 lab=vdd}
C {gnd.sym} -400 30 0 0 {name=l11 lab=0}
C {vsource.sym} -400 200 0 0 {name=Vb0 value=0}
C {lab_pin.sym} -400 170 0 0 {name=l12 lab=b0}
C {gnd.sym} -400 230 0 0 {name=l13 lab=0}
C {vsource.sym} -300 200 0 0 {name=Vb1 value=0}
C {lab_pin.sym} -300 170 0 0 {name=l14 lab=b1}
C {gnd.sym} -300 230 0 0 {name=l15 lab=0}
C {vsource.sym} -200 200 0 0 {name=Vb2 value=0}
C {lab_pin.sym} -200 170 0 0 {name=l16 lab=b2}
C {gnd.sym} -200 230 0 0 {name=l17 lab=0}
C {vsource.sym} -100 200 0 0 {name=Vb3 value=0}
C {lab_pin.sym} -100 170 0 0 {name=l18 lab=b3}
C {gnd.sym} -100 230 0 0 {name=l19 lab=0}
C {vsource.sym} 0 200 0 0 {name=Vb4 value=0}
C {lab_pin.sym} 0 170 0 0 {name=l20 lab=b4}
C {gnd.sym} 0 230 0 0 {name=l21 lab=0}
C {vcvs.sym} 200 200 0 0 {name=Ehalf value=0.5}
C {lab_pin.sym} 200 170 0 0 {name=l22 lab=half}
C {gnd.sym} 200 230 0 0 {name=l23 lab=0}
C {lab_pin.sym} 160 180 0 0 {name=l24 lab=vdd}
C {gnd.sym} 160 220 0 0 {name=l25 lab=0}
C {vsource.sym} 400 200 0 0 {name=Vforce value=0}
C {lab_pin.sym} 400 170 0 0 {name=l26 lab=force}
C {gnd.sym} 400 230 0 0 {name=l27 lab=0}
C {isource.sym} 700 200 0 0 {name=Iprobe value=1m}
C {gnd.sym} 700 170 2 0 {name=l30 lab=0}
C {lab_pin.sym} 700 230 0 0 {name=l31 lab=probe}
C {res.sym} 800 200 0 0 {name=Rprobe value="1k tc1=1e-3" m=1}
C {lab_pin.sym} 800 170 0 0 {name=l32 lab=probe}
C {gnd.sym} 800 230 0 0 {name=l33 lab=0}
C {code_shown.sym} -400 300 0 0 {name=control only_toplevel=true value="
* Vforce sets FORCE. Each code starts from the previous code's FORCE and repeats the operating point, first with
* FORCE raised by the sense tap's shortfall from VDD/2 and then by secant steps, until the tap is within 20 uV of
* VDD/2. A behavioural loop that drove FORCE from the tap found operating points with FORCE at a rail and the tap
* beyond the supplies at tt. KLU solves the extracted netlist about four times faster than the default solver.
* Each temperature is set with 'option temp', which replaces the corner's. Rprobe carries tc1 = 1e-3 on its own
* line, and benches/r1_temp.py refuses a run in which its resistance does not follow the temperature.
.control
set num_threads=1
option klu
op
let forcing = v(half)
set forcing = \\"$&forcing\\"
foreach celsius -40 27 125
  option temp = $celsius
  foreach code 0 15 31
    foreach bit 0 1 2 3 4
      let level = v(vdd) * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
      alter vb$bit $&level
    end
    alter vforce $forcing
    op
    let shortfall = v(half) - v(sense)
    set previous = \\"$forcing\\"
    set previous_shortfall = \\"$&shortfall\\"
    let next = ($forcing) + shortfall
    foreach step 1 2 3 4 5
      if abs(shortfall) > 2e-5
        set forcing = \\"$&next\\"
        alter vforce $forcing
        op
        let shortfall = v(half) - v(sense)
        let change = ($previous_shortfall) - shortfall
        let next = $forcing
        if abs(change) > 1e-9
          let next = ($forcing) + shortfall * (($forcing) - ($previous)) / change
        end
        set previous = \\"$forcing\\"
        set previous_shortfall = \\"$&shortfall\\"
      end
    end
    let forced = v(force)
    let sensed = v(sense)
    let current = -i(vforce)
    echo \\"r1 at $celsius C code $code force $&forced sense $&sensed current $&current\\"
  end
  let ohm = v(probe) / 1m
  echo \\"probe at $celsius C $&ohm\\"
end
.endc
"}
