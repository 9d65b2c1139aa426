v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {demo.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} -80 10 0 0 {name=l2 lab=out}
C {lab_pin.sym} 80 -30 2 0 {name=l3 lab=vdd}
C {gnd.sym} 80 10 0 0 {name=l4 lab=0}
C {vsource.sym} -300 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -300 -30 0 0 {name=l5 lab=vdd}
C {gnd.sym} -300 30 0 0 {name=l6 lab=0}
C {vsource.sym} -400 0 0 0 {name=Vin value="pulse(0 \{vdd\} 1n 0.1n 0.1n 10n 20n)"}
C {lab_pin.sym} -400 -30 0 0 {name=l7 lab=in}
C {gnd.sym} -400 30 0 0 {name=l8 lab=0}
C {capa.sym} -200 0 0 0 {name=Cload value=50f m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l9 lab=out}
C {gnd.sym} -200 30 0 0 {name=l10 lab=0}
C {code_shown.sym} -400 100 0 0 {name=control only_toplevel=true value="
.tran 10p 40n
.meas tran tphl trig v(in) val=\{vdd/2\} rise=1 targ v(out) val=\{vdd/2\} fall=1
"}
