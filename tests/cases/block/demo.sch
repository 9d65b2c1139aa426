v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {demo_p.sym} 0 -100 0 0 {name=xmp}
C {demo_n.sym} 0 100 0 0 {name=xmn}
C {lab_pin.sym} -80 -130 0 0 {name=l1 lab=Y}
C {lab_pin.sym} -80 -90 0 0 {name=l2 lab=A}
C {lab_pin.sym} 80 -130 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 80 -90 2 0 {name=l4 lab=VDD}
C {lab_pin.sym} -80 70 0 0 {name=l5 lab=Y}
C {lab_pin.sym} -80 110 0 0 {name=l6 lab=A}
C {lab_pin.sym} 80 70 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 80 110 2 0 {name=l8 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VSS}
