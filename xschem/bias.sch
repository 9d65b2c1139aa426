v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bias_mp_mirror.sym} 0 -600 0 0 {name=xmp}
C {lab_pin.sym} -80 -690 0 0 {name=l1 lab=pb}
C {lab_pin.sym} -80 -650 0 0 {name=l2 lab=p2}
C {lab_pin.sym} -80 -610 0 0 {name=l3 lab=IBP0}
C {lab_pin.sym} -80 -570 0 0 {name=l4 lab=IBP1}
C {lab_pin.sym} -80 -530 0 0 {name=l5 lab=IBP2}
C {lab_pin.sym} 80 -690 2 0 {name=l6 lab=IBP3}
C {lab_pin.sym} 80 -650 2 0 {name=l7 lab=cn}
C {lab_pin.sym} 80 -610 2 0 {name=l8 lab=VDD}
C {lab_pin.sym} 80 -570 2 0 {name=l9 lab=VDD}
C {bias_mp_casc.sym} 400 -600 0 0 {name=xmpc}
C {lab_pin.sym} 320 -630 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 320 -590 0 0 {name=l11 lab=cp}
C {lab_pin.sym} 480 -630 2 0 {name=l12 lab=p2}
C {lab_pin.sym} 480 -590 2 0 {name=l13 lab=VDD}
C {bias_mp_cbias.sym} 800 -600 0 0 {name=xmpb}
C {lab_pin.sym} 720 -630 0 0 {name=l14 lab=cp}
C {lab_pin.sym} 720 -590 0 0 {name=l15 lab=cp}
C {lab_pin.sym} 880 -630 2 0 {name=l16 lab=VDD}
C {lab_pin.sym} 880 -590 2 0 {name=l17 lab=VDD}
C {bias_mp_pullup.sym} 1200 -400 0 0 {name=xmsu1}
C {lab_pin.sym} 1120 -430 0 0 {name=l18 lab=su1}
C {lab_pin.sym} 1120 -390 0 0 {name=l19 lab=cn}
C {lab_pin.sym} 1280 -430 2 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1280 -390 2 0 {name=l21 lab=VDD}
C {bias_mp_pullup.sym} 1200 -200 0 0 {name=xmsu2}
C {lab_pin.sym} 1120 -230 0 0 {name=l22 lab=su2}
C {lab_pin.sym} 1120 -190 0 0 {name=l23 lab=cn}
C {lab_pin.sym} 1280 -230 2 0 {name=l24 lab=su1}
C {lab_pin.sym} 1280 -190 2 0 {name=l25 lab=VDD}
C {bias_mp_pullup.sym} 1200 0 0 0 {name=xmsu3}
C {lab_pin.sym} 1120 -30 0 0 {name=l26 lab=su3}
C {lab_pin.sym} 1120 10 0 0 {name=l27 lab=cn}
C {lab_pin.sym} 1280 -30 2 0 {name=l28 lab=su2}
C {lab_pin.sym} 1280 10 2 0 {name=l29 lab=VDD}
C {bias_mp_pullup.sym} 1200 200 0 0 {name=xmsu4}
C {lab_pin.sym} 1120 170 0 0 {name=l30 lab=x}
C {lab_pin.sym} 1120 210 0 0 {name=l31 lab=cn}
C {lab_pin.sym} 1280 170 2 0 {name=l32 lab=su3}
C {lab_pin.sym} 1280 210 2 0 {name=l33 lab=VDD}
C {bias_mn_casc.sym} 400 -200 0 0 {name=xmnc}
C {lab_pin.sym} 320 -230 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 320 -190 0 0 {name=l35 lab=cn}
C {lab_pin.sym} 480 -230 2 0 {name=l36 lab=n2}
C {lab_pin.sym} 480 -190 2 0 {name=l37 lab=VSS}
C {bias_mn_k.sym} 400 0 0 0 {name=xmn2a}
C {lab_pin.sym} 320 -30 0 0 {name=l38 lab=n2}
C {lab_pin.sym} 320 10 0 0 {name=l39 lab=nb}
C {lab_pin.sym} 480 -30 2 0 {name=l40 lab=nr}
C {lab_pin.sym} 480 10 2 0 {name=l41 lab=VSS}
C {bias_mn_k.sym} 400 200 0 0 {name=xmn2b}
C {lab_pin.sym} 320 170 0 0 {name=l42 lab=n2}
C {lab_pin.sym} 320 210 0 0 {name=l43 lab=nb}
C {lab_pin.sym} 480 170 2 0 {name=l44 lab=nr}
C {lab_pin.sym} 480 210 2 0 {name=l45 lab=VSS}
C {bias_res.sym} 400 400 0 0 {name=xr}
C {lab_pin.sym} 320 370 0 0 {name=l46 lab=nr}
C {lab_pin.sym} 320 410 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 480 370 2 0 {name=l48 lab=VSS}
C {bias_mn_mirror.sym} 0 0 0 0 {name=xmn}
C {lab_pin.sym} -80 -70 0 0 {name=l49 lab=nb}
C {lab_pin.sym} -80 -30 0 0 {name=l50 lab=IBN0}
C {lab_pin.sym} -80 10 0 0 {name=l51 lab=IBN1}
C {lab_pin.sym} -80 50 0 0 {name=l52 lab=cp}
C {lab_pin.sym} 80 -70 2 0 {name=l53 lab=x}
C {lab_pin.sym} 80 -30 2 0 {name=l54 lab=VSS}
C {lab_pin.sym} 80 10 2 0 {name=l55 lab=VSS}
C {bias_mn_cbias.sym} 800 -200 0 0 {name=xmnb}
C {lab_pin.sym} 720 -230 0 0 {name=l56 lab=cn}
C {lab_pin.sym} 720 -190 0 0 {name=l57 lab=cn}
C {lab_pin.sym} 880 -230 2 0 {name=l58 lab=VSS}
C {lab_pin.sym} 880 -190 2 0 {name=l59 lab=VSS}
C {bias_mn_kick.sym} 800 200 0 0 {name=xmk}
C {lab_pin.sym} 720 150 0 0 {name=l60 lab=x}
C {lab_pin.sym} 720 190 0 0 {name=l61 lab=pb}
C {lab_pin.sym} 720 230 0 0 {name=l62 lab=cp}
C {lab_pin.sym} 880 150 2 0 {name=l63 lab=VSS}
C {lab_pin.sym} 880 190 2 0 {name=l64 lab=VSS}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=IBP0}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=IBP1}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=IBP2}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=IBP3}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=IBN0}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=IBN1}
