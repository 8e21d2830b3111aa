.subckt clasp_bias vdd vss ibias vbn vcn vbp vcp irep itrim

* input reference
XMref ibias ibias vss vss sg13_lv_nmos w=6u l=3u ; 10 uA, one folding-sink unit

* tail bias, uncascoded so that the network starts by itself
XMbp_sink vbp ibias vss vss sg13_lv_nmos w=5.6u l=3u ; narrower to offset the gain of its higher drain
XMbp_diode vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u m=5 ; five tail units at 10 uA

* cascode gate, one cascode vgs above a resistor drop that sets the folding nodes
XMcn_src vcn vbp vdd vdd sg13_lv_pmos w=4u l=2u m=5 ; 10 uA, five tail units
XMcn_diode vcn vcn cn_x vss sg13_lv_nmos w=4u l=0.4u m=2 ; folded-cascode fingers near their density
XRcn_fold cn_x vss vss rppd w=0.5u l=55u ; 31 kOhm, 0.31 V at the folding nodes

* folding sink gate
XMbn_src vbn vbp vdd vdd sg13_lv_pmos w=4u l=2u m=5 ; 10 uA, five tail units
XMbn vbn vbn vss vss sg13_lv_nmos w=6u l=3u ; one folding-sink unit

* mirror cascode gate
XRcp_mirror vdd cp_x vss rppd w=0.5u l=50u ; 28 kOhm, 0.28 V across the mirror devices
XMcp_diode vcp vcp cp_x vdd sg13_lv_pmos w=26.4u l=0.3u ng=6 ; mirror-cascode fingers at their density
XMcp_sink vcp ibias vss vss sg13_lv_nmos w=6u l=3u ; 10 uA copy of the reference

* replica current
XMrep irep vbp vdd vdd sg13_lv_pmos w=4u l=2u m=5 ; 10 uA to the output replica

* trim reference
XMtr_sink itrim ibias vss vss sg13_lv_nmos w=1.9u l=3u ; about 2.8 uA, a 0.5 mV step with gm1 near 178 uS
.ends clasp_bias
