.subckt clasp_out vdd vss gp gn line fold_a

* push-pull output
XMout_p line gp vdd vdd sg13_lv_pmos w=36u l=0.25u ng=8 ; 180 uA with the load at a source-gate voltage near 0.5 V
XMout_n line gn vss vss sg13_lv_nmos w=3u l=0.2u m=15 ; 150 uA quiescent, 15 replica fingers

* ahuja capacitor, bottom plate on the line
XCcomp fold_a line cap_cmim w=25.8u l=25.8u ; 1.0 pF, sets the unity-gain frequency with gm1
.ends clasp_out
