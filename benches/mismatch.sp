* current mirror ratio error and differential pair offset at the design currents
Vdd vdd 0 {vdd}

* mirror outputs follow their diode's voltage, so that output conductance adds no systematic error
Iref14 vdd d14 5u
Xn14 d14 o14 0 0 mirror_n_1to4
Eo14 o14 0 d14 0 1
Iref11 dp11 0 7.4u
Xp11 dp11 op11 vdd vdd mirror_p_1to1_cc
Eo11 op11 0 dp11 0 1
Iref12 vdd d12 7.4u
Xn12 d12 o12 0 0 mirror_n_1to2_cc2
Eo12 o12 0 d12 0 1
* the gate port of mirror_n_outputs is tied to D1, which makes D1 its diode
Irefout vdd dout 10u
Xout dout oout2 oout3 oout4 dout 0 0 mirror_n_outputs
Eout2 oout2 0 dout 0 1
Eout3 oout3 0 dout 0 1
Eout4 oout4 0 dout 0 1

* pairs with an ideal tail source into S and any tail device held off by GT tied to ST
Vcm cm 0 1.35
* Vdiff is in mV, so the offsets come out in mV
Vdiff vd 0 0
Ega ga cm vd 0 0.5m
Egb gb cm vd 0 -0.5m
Vdrain dr 0 {vdd/2}
Vaopamp dr daopamp 0
Vbopamp dr dbopamp 0
Xopamp daopamp dbopamp ga gb sopamp 0 pair_opamp
Itopamp sopamp 0 20u
Vaabba dr daabba 0
Vbabba dr dbabba 0
Xabba daabba dbabba ga gb sabba 0 pair_n_abba
Itabba sabba 0 20u
Vaquad dr daquad 0
Vbquad dr dbquad 0
Xquad daquad dbquad ga gb squad 0 0 0 pair_n_crossquad
Itquad squad 0 20u
Vanvt dr danvt 0
Vbnvt dr dbnvt 0
Xnvt danvt dbnvt ga gb snvt 0 0 0 pair_nvt
Itnvt snvt 0 10u

.control
op
let ratio_n14 = (-i(Eo14) / (4 * @Iref14[dc]) - 1) * 100
let ratio_p11 = (i(Eo11) / @Iref11[dc] - 1) * 100
let ratio_n12 = (-i(Eo12) / (2 * @Iref12[dc]) - 1) * 100
let ratio_out2 = (-i(Eout2) / (0.5 * @Irefout[dc]) - 1) * 100
let ratio_out3 = (-i(Eout3) / (0.5 * @Irefout[dc]) - 1) * 100
let ratio_out4 = (-i(Eout4) / @Irefout[dc] - 1) * 100
echo "mirror_ratio_n14_pct = $&ratio_n14"
echo "mirror_ratio_p11_pct = $&ratio_p11"
echo "mirror_ratio_n12_pct = $&ratio_n12"
echo "mirror_ratio_out2_pct = $&ratio_out2"
echo "mirror_ratio_out3_pct = $&ratio_out3"
echo "mirror_ratio_out4_pct = $&ratio_out4"

* gm/Id of each reference from its diode voltage at 0.5 % below and above its current
dc Iref14 4.975u 5.025u 0.025u
let gmid_n14 = 0.01 / (v(d14)[2] - v(d14)[0])
echo "gmid_n14 = $&gmid_n14"
dc Iref11 7.363u 7.437u 0.037u
let gmid_p11 = 0.01 / (v(dp11)[0] - v(dp11)[2])
echo "gmid_p11 = $&gmid_p11"
dc Iref12 7.363u 7.437u 0.037u
let gmid_n12 = 0.01 / (v(d12)[2] - v(d12)[0])
echo "gmid_n12 = $&gmid_n12"
dc Irefout 9.95u 10.05u 0.05u
let gmid_out = 0.01 / (v(dout)[2] - v(dout)[0])
echo "gmid_out = $&gmid_out"

dc Vdiff -30 30 0.5
let diff_opamp = i(Vaopamp) - i(Vbopamp)
let diff_abba = i(Vaabba) - i(Vbabba)
let diff_crossquad = i(Vaquad) - i(Vbquad)
let diff_nvt = i(Vanvt) - i(Vbnvt)
meas dc pair_offset_opamp_mv when diff_opamp = 0
meas dc pair_offset_abba_mv when diff_abba = 0
meas dc pair_offset_crossquad_mv when diff_crossquad = 0
meas dc pair_offset_nvt_mv when diff_nvt = 0
.endc
.end
