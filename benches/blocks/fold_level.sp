clasp-buffer folding-node level from a resistor or from a weak diode
.param vdd=1.2

vsupply vdd 0 {vdd}

* present level: a cascode-density diode on 31 kOhm of rppd, as in clasp_bias
ipresent vdd vcn_r 10u
xdiode_r vcn_r vcn_r cn_x 0 sg13_lv_nmos w=4u l=0.4u m=2
xres cn_x 0 0 rppd w=0.5u l=55u
xcasc_r vdd vcn_r fold_r 0 sg13_lv_nmos w=4u l=0.4u m=2
isink_r fold_r 0 10u

* candidate level: one weak diode, 1 um by 4 um, with no resistor
iweak vdd vcn_w 10u
xdiode_w vcn_w vcn_w 0 0 sg13_lv_nmos w=1u l=4u
xcasc_w vdd vcn_w fold_w 0 sg13_lv_nmos w=4u l=0.4u m=2
isink_w fold_w 0 10u

.control
op
let fold_resistor_mv = v(fold_r) * 1000
let fold_weak_diode_mv = v(fold_w) * 1000
print fold_resistor_mv fold_weak_diode_mv
.endc
.end
