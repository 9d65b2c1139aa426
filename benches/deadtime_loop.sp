* first-order BD loop with dead time, behavioural, tt, 3.6 V, 27 C
.param vdd=3.6 fsw=320k
.param td=10n
.param rin=435k rfb=870k cint=20p
.param pout=10m rload=32 lload=33u ftone=2.5k
.param vpk={sqrt(2 * pout * rload) * rin / rfb}
.param gain=1e4 fpole=5k rop=1k
.param vslice=1m ron=1
.temp 27

* input, differential around VDD/2
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd / 2}
Vinp inp cm sin(0 {vpk / 2} {ftone})
Vinn inn cm sin(0 {-vpk / 2} {ftone})

* integrator
Rinp inp xp {rin}
Rinn inn xn {rin}
Rfbp outp xp {rfb}
Rfbn outn xn {rfb}
Cintp xp ip {cint}
Cintn xn in {cint}

* opamp, each output driven by half the differential gain around VDD/2, so the common mode is held ideally
Gopp ip cm xp xn {gain / (2 * rop)}
Ropp ip cm {rop}
Copp ip cm {1 / (6.2832 * fpole * rop)}
Gopn in cm xn xp {gain / (2 * rop)}
Ropn in cm {rop}
Copn in cm {1 / (6.2832 * fpole * rop)}

* carrier from 0.4 VDD to 0.6 VDD
Vtri tri 0 pulse({0.4 * vdd} {0.6 * vdd} 0 {0.5 / fsw} {0.5 / fsw} 0 {1 / fsw})

* comparators
Bcp cp 0 v = 0.5 * (1 + tanh((v(ip) - v(tri)) / vslice))
Bcn cn 0 v = 0.5 * (1 + tanh((v(in) - v(tri)) / vslice))

* dead time, from each comparator output and its copy delayed by td on a matched line
Tp cp 0 cpd 0 z0=1k td={td}
Rtp cpd 0 1k
Tn cn 0 cnd 0 z0=1k td={td}
Rtn cnd 0 1k
Bhp hp 0 v = 0.5 * (1 + tanh((v(cp) + v(cpd) - 1.5) / 0.02))
Blp lp 0 v = 0.5 * (1 + tanh((0.5 - v(cp) - v(cpd)) / 0.02))
Bhn hn 0 v = 0.5 * (1 + tanh((v(cn) + v(cnd) - 1.5) / 0.02))
Bln ln 0 v = 0.5 * (1 + tanh((0.5 - v(cn) - v(cnd)) / 0.02))

* half-bridges
Bsw_hp vdd outp i = (v(vdd) - v(outp)) * (v(hp) / ron + 1n)
Bsw_lp outp 0 i = v(outp) * (v(lp) / ron + 1n)
Bsw_hn vdd outn i = (v(vdd) - v(outn)) * (v(hn) / ron + 1n)
Bsw_ln outn 0 i = v(outn) * (v(ln) / ron + 1n)
Dhp outp vdd body
Dlp 0 outp body
Dhn outn vdd body
Dln 0 outn body
.model body d(is=1e-14 n=1 rs=0.1)
Cp outp 0 15p
Cn outn 0 15p

* load
Lload outp mid {lload}
Rload mid outn {rload}

* 20 carrier periods of settling, then four periods of the tone
.tran 10n 1.6625m 62.5u 2n

.control
set num_threads=1
run
linearize lload#branch
wrdata deadtime_loop.dat lload#branch
* ngspice's own THD of the last period, harmonics 2 to 8, as a second method
set nfreqs=9
set fourgridsize=40000
fourier 2.5k lload#branch
.endc
.end
