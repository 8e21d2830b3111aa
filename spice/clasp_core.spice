.include clasp_fold.spice
.include clasp_out.spice
.include clasp_qfg.spice

.subckt clasp_core vdd vss inp inn line fold_a fold_b gp vbn vcn vbp vcp irep vsw
Xfold vdd vss inp inn gp fold_a fold_b vbn vcn vbp vcp vsw clasp_fold
Xout vdd vss gp gn line fold_a clasp_out
Xqfg vdd vss gp gn irep line vbp vbn clasp_qfg
.ends clasp_core
