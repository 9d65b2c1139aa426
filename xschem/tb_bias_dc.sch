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
* replicas of the devices that the cascodes and their bias nodes keep in saturation, at the block's node voltages;
* the PMOS replicas draw from a copy of the supply, so that their current stays out of iq
Ervdd rvdd 0 vdd 0 1
Emnd_d mnd_d 0 xdut.cp 0 1
Emnd_g mnd_g 0 xdut.nb 0 1
Xmnd mnd_d mnd_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=8
Emn2_d mn2_d 0 xdut.n2 0 1
Emn2_g mn2_g 0 xdut.nb 0 1
Emn2_s mn2_s 0 xdut.nr 0 1
Xmn2 mn2_d mn2_g mn2_s 0 sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=8
Emnc_d mnc_d 0 xdut.pb 0 1
Emnc_g mnc_g 0 xdut.cn 0 1
Emnc_s mnc_s 0 xdut.n2 0 1
Xmnc mnc_d mnc_g mnc_s 0 sky130_fd_pr__nfet_g5v0d10v5 W=12.5 L=20
Emp2_d mp2_d 0 xdut.p2 0 1
Emp2_g mp2_g 0 xdut.pb 0 1
Xmp2 mp2_d mp2_g rvdd rvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16
Empc_d mpc_d 0 xdut.nb 0 1
Empc_g mpc_g 0 xdut.cp 0 1
Empc_s mpc_s 0 xdut.p2 0 1
Xmpc mpc_d mpc_g mpc_s rvdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=20
Empg_d mpg_d 0 xdut.cn 0 1
Empg_g mpg_g 0 xdut.pb 0 1
Xmpg mpg_d mpg_g rvdd rvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16
.control
save all @m.xmnd.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xmnc.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xmpc.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xmpg.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
op
echo \\"vnb_v = $&v(xdut.nb)\\"
echo \\"vnr_v = $&v(xdut.nr)\\"
dc Vdd 2.7 5.5 0.05
let iq = -i(vdd) - i(vp0) - i(vp1) - i(vp2) - i(vp3)
let m_mnd = v(xdut.cp) - abs(@m.xmnd.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let m_mn2 = v(xdut.n2) - v(xdut.nr) - abs(@m.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let m_mnc = v(xdut.pb) - v(xdut.n2) - abs(@m.xmnc.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let m_mp2 = v(vdd) - v(xdut.p2) - abs(@m.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m_mpc = v(xdut.p2) - v(xdut.nb) - abs(@m.xmpc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m_mpg = v(vdd) - v(xdut.cn) - abs(@m.xmpg.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
set wr_singlescale
set wr_vecnames
wrdata bias_dc.txt iq i(vp0) i(vp1) i(vp2) i(vp3) i(vn0) i(vn1) m_mnd m_mn2 m_mnc m_mp2 m_mpc m_mpg
.endc
"}
