v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bias.sym} 0 0 0 0 {name=xdut1}
C {lab_pin.sym} -80 -70 0 0 {name=l1 lab=vr1}
C {gnd.sym} -80 -30 0 0 {name=l2 lab=0}
C {lab_pin.sym} -80 10 0 0 {name=l3 lab=ibp1}
C {lab_pin.sym} -80 50 0 0 {name=l4 lab=h1}
C {lab_pin.sym} 80 -70 2 0 {name=l5 lab=h1}
C {lab_pin.sym} 80 -30 2 0 {name=l6 lab=h1}
C {lab_pin.sym} 80 10 2 0 {name=l7 lab=ibn1}
C {lab_pin.sym} 80 50 2 0 {name=l8 lab=h1}
C {vsource.sym} -200 300 0 0 {name=Vr1 value="pwl(0 0 10u 2.7)"}
C {lab_pin.sym} -200 270 0 0 {name=l9 lab=vr1}
C {gnd.sym} -200 330 0 0 {name=l10 lab=0}
C {vcvs.sym} -100 300 0 0 {name=Eh1 value=0.5}
C {lab_pin.sym} -100 270 0 0 {name=l11 lab=h1}
C {gnd.sym} -100 330 0 0 {name=l12 lab=0}
C {lab_pin.sym} -140 280 0 0 {name=l13 lab=vr1}
C {gnd.sym} -140 320 0 0 {name=l14 lab=0}
C {vsource.sym} 0 300 0 0 {name=Vp1 value=0}
C {lab_pin.sym} 0 270 0 0 {name=l15 lab=ibp1}
C {lab_pin.sym} 0 330 0 0 {name=l16 lab=h1}
C {vsource.sym} 100 300 0 0 {name=Vn1 value=0}
C {lab_pin.sym} 100 270 0 0 {name=l17 lab=h1}
C {lab_pin.sym} 100 330 0 0 {name=l18 lab=ibn1}
C {bias.sym} 600 0 0 0 {name=xdut2}
C {lab_pin.sym} 520 -70 0 0 {name=l19 lab=vr2}
C {gnd.sym} 520 -30 0 0 {name=l20 lab=0}
C {lab_pin.sym} 520 10 0 0 {name=l21 lab=ibp2}
C {lab_pin.sym} 520 50 0 0 {name=l22 lab=h2}
C {lab_pin.sym} 680 -70 2 0 {name=l23 lab=h2}
C {lab_pin.sym} 680 -30 2 0 {name=l24 lab=h2}
C {lab_pin.sym} 680 10 2 0 {name=l25 lab=ibn2}
C {lab_pin.sym} 680 50 2 0 {name=l26 lab=h2}
C {vsource.sym} 400 300 0 0 {name=Vr2 value="pwl(0 0 10u 5.5)"}
C {lab_pin.sym} 400 270 0 0 {name=l27 lab=vr2}
C {gnd.sym} 400 330 0 0 {name=l28 lab=0}
C {vcvs.sym} 500 300 0 0 {name=Eh2 value=0.5}
C {lab_pin.sym} 500 270 0 0 {name=l29 lab=h2}
C {gnd.sym} 500 330 0 0 {name=l30 lab=0}
C {lab_pin.sym} 460 280 0 0 {name=l31 lab=vr2}
C {gnd.sym} 460 320 0 0 {name=l32 lab=0}
C {vsource.sym} 600 300 0 0 {name=Vp2 value=0}
C {lab_pin.sym} 600 270 0 0 {name=l33 lab=ibp2}
C {lab_pin.sym} 600 330 0 0 {name=l34 lab=h2}
C {vsource.sym} 700 300 0 0 {name=Vn2 value=0}
C {lab_pin.sym} 700 270 0 0 {name=l35 lab=h2}
C {lab_pin.sym} 700 330 0 0 {name=l36 lab=ibn2}
C {bias.sym} 1200 0 0 0 {name=xdut3}
C {lab_pin.sym} 1120 -70 0 0 {name=l37 lab=vr3}
C {gnd.sym} 1120 -30 0 0 {name=l38 lab=0}
C {lab_pin.sym} 1120 10 0 0 {name=l39 lab=ibp3}
C {lab_pin.sym} 1120 50 0 0 {name=l40 lab=h3}
C {lab_pin.sym} 1280 -70 2 0 {name=l41 lab=h3}
C {lab_pin.sym} 1280 -30 2 0 {name=l42 lab=h3}
C {lab_pin.sym} 1280 10 2 0 {name=l43 lab=ibn3}
C {lab_pin.sym} 1280 50 2 0 {name=l44 lab=h3}
C {vsource.sym} 1000 300 0 0 {name=Vr3 value="2.7"}
C {lab_pin.sym} 1000 270 0 0 {name=l45 lab=vr3}
C {gnd.sym} 1000 330 0 0 {name=l46 lab=0}
C {vcvs.sym} 1100 300 0 0 {name=Eh3 value=0.5}
C {lab_pin.sym} 1100 270 0 0 {name=l47 lab=h3}
C {gnd.sym} 1100 330 0 0 {name=l48 lab=0}
C {lab_pin.sym} 1060 280 0 0 {name=l49 lab=vr3}
C {gnd.sym} 1060 320 0 0 {name=l50 lab=0}
C {vsource.sym} 1200 300 0 0 {name=Vp3 value=0}
C {lab_pin.sym} 1200 270 0 0 {name=l51 lab=ibp3}
C {lab_pin.sym} 1200 330 0 0 {name=l52 lab=h3}
C {vsource.sym} 1300 300 0 0 {name=Vn3 value=0}
C {lab_pin.sym} 1300 270 0 0 {name=l53 lab=h3}
C {lab_pin.sym} 1300 330 0 0 {name=l54 lab=ibn3}
C {bias.sym} 1800 0 0 0 {name=xdut4}
C {lab_pin.sym} 1720 -70 0 0 {name=l55 lab=vr4}
C {gnd.sym} 1720 -30 0 0 {name=l56 lab=0}
C {lab_pin.sym} 1720 10 0 0 {name=l57 lab=ibp4}
C {lab_pin.sym} 1720 50 0 0 {name=l58 lab=h4}
C {lab_pin.sym} 1880 -70 2 0 {name=l59 lab=h4}
C {lab_pin.sym} 1880 -30 2 0 {name=l60 lab=h4}
C {lab_pin.sym} 1880 10 2 0 {name=l61 lab=ibn4}
C {lab_pin.sym} 1880 50 2 0 {name=l62 lab=h4}
C {vsource.sym} 1600 300 0 0 {name=Vr4 value="5.5"}
C {lab_pin.sym} 1600 270 0 0 {name=l63 lab=vr4}
C {gnd.sym} 1600 330 0 0 {name=l64 lab=0}
C {vcvs.sym} 1700 300 0 0 {name=Eh4 value=0.5}
C {lab_pin.sym} 1700 270 0 0 {name=l65 lab=h4}
C {gnd.sym} 1700 330 0 0 {name=l66 lab=0}
C {lab_pin.sym} 1660 280 0 0 {name=l67 lab=vr4}
C {gnd.sym} 1660 320 0 0 {name=l68 lab=0}
C {vsource.sym} 1800 300 0 0 {name=Vp4 value=0}
C {lab_pin.sym} 1800 270 0 0 {name=l69 lab=ibp4}
C {lab_pin.sym} 1800 330 0 0 {name=l70 lab=h4}
C {vsource.sym} 1900 300 0 0 {name=Vn4 value=0}
C {lab_pin.sym} 1900 270 0 0 {name=l71 lab=h4}
C {lab_pin.sym} 1900 330 0 0 {name=l72 lab=ibn4}
C {bias.sym} 2400 0 0 0 {name=xdut5}
C {lab_pin.sym} 2320 -70 0 0 {name=l73 lab=vr5}
C {gnd.sym} 2320 -30 0 0 {name=l74 lab=0}
C {lab_pin.sym} 2320 10 0 0 {name=l75 lab=ibp5}
C {lab_pin.sym} 2320 50 0 0 {name=l76 lab=h5}
C {lab_pin.sym} 2480 -70 2 0 {name=l77 lab=h5}
C {lab_pin.sym} 2480 -30 2 0 {name=l78 lab=h5}
C {lab_pin.sym} 2480 10 2 0 {name=l79 lab=ibn5}
C {lab_pin.sym} 2480 50 2 0 {name=l80 lab=h5}
C {vsource.sym} 2200 300 0 0 {name=Vr5 value="pwl(0 0 100n 5.5)"}
C {lab_pin.sym} 2200 270 0 0 {name=l81 lab=vr5}
C {gnd.sym} 2200 330 0 0 {name=l82 lab=0}
C {vcvs.sym} 2300 300 0 0 {name=Eh5 value=0.5}
C {lab_pin.sym} 2300 270 0 0 {name=l83 lab=h5}
C {gnd.sym} 2300 330 0 0 {name=l84 lab=0}
C {lab_pin.sym} 2260 280 0 0 {name=l85 lab=vr5}
C {gnd.sym} 2260 320 0 0 {name=l86 lab=0}
C {vsource.sym} 2400 300 0 0 {name=Vp5 value=0}
C {lab_pin.sym} 2400 270 0 0 {name=l87 lab=ibp5}
C {lab_pin.sym} 2400 330 0 0 {name=l88 lab=h5}
C {vsource.sym} 2500 300 0 0 {name=Vn5 value=0}
C {lab_pin.sym} 2500 270 0 0 {name=l89 lab=h5}
C {lab_pin.sym} 2500 330 0 0 {name=l90 lab=ibn5}
C {code_shown.sym} 0 450 0 0 {name=control only_toplevel=true value="
.control
tran 20n 40u
set wr_singlescale
set wr_vecnames
wrdata bias_startup.txt i(vp1) i(vn1) i(vp2) i(vn2) i(vp3) i(vn3) i(vp4) i(vn4) i(vp5) i(vn5)
.endc
"}
