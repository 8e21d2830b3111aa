.subckt clasp_out vdd vss gp gn line fold_a

* push-pull output
XMout_p line gp vdd vdd sg13_lv_pmos w=36u l=0.25u ng=8 ; 180 uA with the load at a source-gate voltage near 0.5 V
XMout_n line gn vss vss sg13_lv_nmos w=3u l=0.2u m=15 ; 150 uA quiescent, 15 replica fingers

* ahuja capacitor, bottom plate on the line
XCcomp fold_a line cap_cmim w=28.4u l=25.8u ; 1.1 pF, with gm1 sets the unity-gain frequency: above 15 MHz at ss_hot, low enough at ff and -20 C for 55 deg
.ends clasp_out
