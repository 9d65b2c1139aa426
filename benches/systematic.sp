* systematic offset of the gallery's pairs and ratio error of its mirrors, no mismatch, with wire resistance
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
Irefout vdd dout 10u
Xout dout oout2 oout3 oout4 dout 0 0 mirror_n_outputs
Eout2 oout2 0 dout 0 1
Eout3 oout3 0 dout 0 1
Eout4 oout4 0 dout 0 1
Irefid1 vdd did1 7.4u
Xid1 did1 oid1 0 0 mirror_n_1to1_id
Eoid1 oid1 0 did1 0 1
Irefid12 vdd did12 7.4u
Xid12 did12 oid12 0 0 mirror_n_1to1_id2
Eoid12 oid12 0 did12 0 1
Irefid3 vdd did3 5u
Xid3 did3 oid3 0 0 mirror_n_1to3_id
Eoid3 oid3 0 did3 0 1
Irefid32 vdd did32 5u
Xid32 did32 oid32 0 0 mirror_n_1to3_id2
Eoid32 oid32 0 did32 0 1

* pairs with an ideal tail source into S and any tail device held off by GT tied to ST
Vcm cm 0 1.35
* Vdiff is in uV, so the offsets come out in uV
Vdiff vd 0 0
Ega ga cm vd 0 0.5u
Egb gb cm vd 0 -0.5u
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
Vaf1 dr daf1 0
Vbf1 dr dbf1 0
Xf1 daf1 dbf1 ga gb sf1 0 pair_n_abba_f1
Itf1 sf1 0 10u

.control
op
let ratio_n14 = (-i(Eo14) / (4 * @Iref14[dc]) - 1) * 100
let ratio_p11 = (i(Eo11) / @Iref11[dc] - 1) * 100
let ratio_n12 = (-i(Eo12) / (2 * @Iref12[dc]) - 1) * 100
let ratio_out2 = (-i(Eout2) / (0.5 * @Irefout[dc]) - 1) * 100
let ratio_out3 = (-i(Eout3) / (0.5 * @Irefout[dc]) - 1) * 100
let ratio_out4 = (-i(Eout4) / @Irefout[dc] - 1) * 100
let ratio_id1 = (-i(Eoid1) / @Irefid1[dc] - 1) * 100
let ratio_id12 = (-i(Eoid12) / @Irefid12[dc] - 1) * 100
let ratio_id3 = (-i(Eoid3) / (3 * @Irefid3[dc]) - 1) * 100
let ratio_id32 = (-i(Eoid32) / (3 * @Irefid32[dc]) - 1) * 100
echo "ratio_n14_pct = $&ratio_n14"
echo "ratio_p11_pct = $&ratio_p11"
echo "ratio_n12_pct = $&ratio_n12"
echo "ratio_out2_pct = $&ratio_out2"
echo "ratio_out3_pct = $&ratio_out3"
echo "ratio_out4_pct = $&ratio_out4"
echo "ratio_id1_pct = $&ratio_id1"
echo "ratio_id12_pct = $&ratio_id12"
echo "ratio_id3_pct = $&ratio_id3"
echo "ratio_id32_pct = $&ratio_id32"

dc Vdiff -400 400 1
let diff_opamp = i(Vaopamp) - i(Vbopamp)
let diff_abba = i(Vaabba) - i(Vbabba)
let diff_crossquad = i(Vaquad) - i(Vbquad)
let diff_nvt = i(Vanvt) - i(Vbnvt)
let diff_f1 = i(Vaf1) - i(Vbf1)
meas dc offset_opamp_uv when diff_opamp = 0
meas dc offset_abba_uv when diff_abba = 0
meas dc offset_crossquad_uv when diff_crossquad = 0
meas dc offset_nvt_uv when diff_nvt = 0
meas dc offset_abba_f1_uv when diff_f1 = 0
.endc
.end
