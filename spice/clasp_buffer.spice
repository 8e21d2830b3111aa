.subckt clasp_buffer vdd vss ibias thr sense line trim strobe c5 c4 c3 c2 c1 c0 cmp
Xbias vdd vss ibias vbn vcn vbp vcp irep itrim vsw clasp_bias
Xcore vdd vss inp inn line fold_a fold_b gp vbn vcn vbp vcp irep vsw clasp_core
Xtrim vdd vss itrim fold_a fold_b trim c0 c1 c2 c3 c4 c5 clasp_trim
Xmode vdd vss thr sense line trim strobe inp inn cmp clasp_mode
.ends clasp_buffer
