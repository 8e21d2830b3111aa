* flat core as Magic writes it: one output finger names vss its drain, dummies have every terminal on vss
.subckt clasp_core vdd vss inp inn line fold_a fold_b gp vbn vcn vbp vcp irep
X0 line gn vss vss sg13_lv_nmos w=3u l=0.2u
X1 vss gn line vss sg13_lv_nmos w=3u l=0.2u
X2 vss vss vss vss sg13_lv_nmos w=3u l=0.2u
X3 line gp vdd vdd sg13_lv_pmos w=4.5u l=0.25u
.ends
