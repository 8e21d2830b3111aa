clasp-buffer folding-node level from a resistor, a weak diode or a dense diode
.param vdd=1.2

vsupply vdd 0 {vdd}

* first level: a cascode-density diode on 31 kOhm of rppd
ifirst vdd vcn_r 10u
xdiode_r vcn_r vcn_r cn_x 0 sg13_lv_nmos w=4u l=0.4u m=2
xres cn_x 0 0 rppd w=0.5u l=55u
xcasc_r vdd vcn_r fold_r 0 sg13_lv_nmos w=4u l=0.4u m=2
isink_r fold_r 0 10u

* candidate level: one weak diode, 1 um by 4 um, with no resistor
iweak vdd vcn_w 10u
xdiode_w vcn_w vcn_w 0 0 sg13_lv_nmos w=1u l=4u
xcasc_w vdd vcn_w fold_w 0 sg13_lv_nmos w=4u l=0.4u m=2
isink_w fold_w 0 10u

* present level: three dense diodes at 30 uA, as in clasp_bias, under clasp_fold's folding reference
idense vdd vcn_d 30u
xdiode_d vcn_d vcn_d 0 0 sg13_lv_nmos w=0.32u l=0.32u m=3
xcasc_d vdd vcn_d fold_d 0 sg13_lv_nmos w=1.2u l=0.3u
isink_d fold_d 0 1.7u

.control
op
let fold_resistor_mv = v(fold_r) * 1000
let fold_weak_diode_mv = v(fold_w) * 1000
let fold_dense_diode_mv = v(fold_d) * 1000
print fold_resistor_mv fold_weak_diode_mv fold_dense_diode_mv
.endc
.end
