* hierarchical core: the output nmos inside a block, on the block's own port names
.subckt clasp_core vdd vss inp inn line fold_a fold_b gp vbn vcn vbp vcp irep
Xout vdd vss gp gn line fold_a clasp_out
.ends
.subckt clasp_out vdd vss gp gn out fold
XMout_p out gp vdd vdd sg13_lv_pmos w=36u l=0.25u ng=8
XMout_n out gn vss vss sg13_lv_nmos w=3u l=0.2u m=15
XCcomp fold out cap_cmim w=25.8u l=25.8u
.ends
