v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bias.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -70 0 0 {name=l1 lab=vdd}
C {gnd.sym} -80 -30 0 0 {name=l2 lab=0}
C {lab_pin.sym} -80 10 0 0 {name=l3 lab=ibp0}
C {lab_pin.sym} -80 50 0 0 {name=l4 lab=ibp1}
C {lab_pin.sym} 80 -70 2 0 {name=l5 lab=ibp2}
C {lab_pin.sym} 80 -30 2 0 {name=l6 lab=ibp3}
C {lab_pin.sym} 80 10 2 0 {name=l7 lab=ibn0}
C {lab_pin.sym} 80 50 2 0 {name=l8 lab=ibn1}
C {vsource.sym} -400 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -400 -30 0 0 {name=l9 lab=vdd}
C {gnd.sym} -400 30 0 0 {name=l10 lab=0}
C {vcvs.sym} -300 200 0 0 {name=Ehalf value=0.5}
C {lab_pin.sym} -300 170 0 0 {name=l11 lab=half}
C {gnd.sym} -300 230 0 0 {name=l12 lab=0}
C {lab_pin.sym} -340 180 0 0 {name=l13 lab=vdd}
C {gnd.sym} -340 220 0 0 {name=l14 lab=0}
C {vsource.sym} -100 200 0 0 {name=Vp0 value=0}
C {lab_pin.sym} -100 170 0 0 {name=l15 lab=ibp0}
C {lab_pin.sym} -100 230 0 0 {name=l16 lab=half}
C {vsource.sym} 0 200 0 0 {name=Vp1 value=0}
C {lab_pin.sym} 0 170 0 0 {name=l17 lab=ibp1}
C {lab_pin.sym} 0 230 0 0 {name=l18 lab=half}
C {vsource.sym} 100 200 0 0 {name=Vp2 value=0}
C {lab_pin.sym} 100 170 0 0 {name=l19 lab=ibp2}
C {lab_pin.sym} 100 230 0 0 {name=l20 lab=half}
C {vsource.sym} 200 200 0 0 {name=Vp3 value=0}
C {lab_pin.sym} 200 170 0 0 {name=l21 lab=ibp3}
C {lab_pin.sym} 200 230 0 0 {name=l22 lab=half}
C {vsource.sym} 300 200 0 0 {name=Vn0 value=0}
C {lab_pin.sym} 300 170 0 0 {name=l23 lab=half}
C {lab_pin.sym} 300 230 0 0 {name=l24 lab=ibn0}
C {vsource.sym} 400 200 0 0 {name=Vn1 value=0}
C {lab_pin.sym} 400 170 0 0 {name=l25 lab=half}
C {lab_pin.sym} 400 230 0 0 {name=l26 lab=ibn1}
C {code_shown.sym} -400 300 0 0 {name=control only_toplevel=true value="
.control
op
echo \\"vnb_v = $&v(xdut.nb)\\"
echo \\"vnr_v = $&v(xdut.nr)\\"
dc Vdd 2.7 5.5 0.05
let iq = -i(vdd) - i(vp0) - i(vp1) - i(vp2) - i(vp3)
set wr_singlescale
set wr_vecnames
wrdata bias_dc.txt iq i(vp0) i(vp1) i(vp2) i(vp3) i(vn0) i(vn1)
.endc
"}
