* flat core in the form of an extraction: renumbered devices, output nmos in two pieces, one dummy
.subckt clasp_core vdd vss inp inn line fold_a fold_b gp vbn vcn vbp vcp irep
X0 line gn vss vss sg13_lv_nmos w=22.5u l=0.2u
X1 line gp vdd vdd sg13_lv_pmos w=36u l=0.25u
X2 line gn vss vss sg13_lv_nmos w=22.5u l=0.2u
X3 rep_drain rep_gate vss vss sg13_lv_nmos w=3u l=0.2u
X4 vss line rep_tail vdd sg13_lv_pmos w=4u l=1u
X5 line vss vss vss sg13_lv_nmos w=1u l=1u
.ends
