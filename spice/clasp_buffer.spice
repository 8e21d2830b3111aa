.subckt clasp_buffer vdd vss ibias thr sense line trim strobe c5 c4 c3 c2 c1 c0 n5 n4 n3 n2 n1 n0 cmp
Xbias vdd vss ibias vbn vcn vbp vcp irep itrim vsw itrim_n clasp_bias
Xcore vdd vss inp inn line fold_a fold_b gp vbn vcn vbp vcp irep vsw clasp_core
Xtrim vdd vss itrim fold_a fold_b trim c0 c1 c2 c3 c4 c5 thr vsw clasp_trim
Xtrim_n vdd vss itrim_n fold_a fold_b trim n0 n1 n2 n3 n4 n5 vsw thr clasp_trim
Xmode vdd vss thr sense line trim strobe inp inn cmp clasp_mode
.ends clasp_buffer
