.subckt clasp_fold vdd vss inp inn gp fold_a fold_b vbn vcn vbp vcp

* tail
XMtail tail vbp vdd vdd sg13_lv_pmos w=4u l=2u m=9 ; 18 uA, nine units of the bias diode
Xwire_tail tail vss cparasitic c=10f

* input pair, n-well tied to the tail
XMina fold_a inp tail tail sg13_lv_pmos w=24u l=0.5u ng=6 ; gm/id near 19 at 9 uA, 12 um2 for matching
XMinb fold_b inn tail tail sg13_lv_pmos w=24u l=0.5u ng=6 ; gm/id near 19 at 9 uA, 12 um2 for matching

* folding sinks
XMsink_a fold_a vbn vss vss sg13_lv_nmos w=6u l=3u m=7 ; 70 uA in seven units, long for matching
XMsink_b fold_b vbn vss vss sg13_lv_nmos w=6u l=3u m=7 ; 70 uA in seven units, long for matching
Xwire_fa fold_a vss cparasitic c=20f
Xwire_fb fold_b vss cparasitic c=20f

* folded cascodes
XMcasc_a gp boost fold_a vss sg13_lv_nmos w=4u l=0.4u m=10 ; 60 uA near weak inversion for a high gms
XMcasc_b mirror vcn fold_b vss sg13_lv_nmos w=4u l=0.4u m=10 ; 60 uA near weak inversion for a high gms

* fold_a booster, holds fold_a at fold_b
* The regulated cascode raises the resistance below gp by the booster gain, for the dc loop
* gain. Its pmos pair runs in strong inversion, so that its tail leaves the output room to
* reach the cascode gate at ss_cold.
XMboost_tail boost_tail vbp vdd vdd sg13_lv_pmos w=4u l=2u m=2 ; 4 uA, two tail units
XMboost_ref boost_mirror fold_b boost_tail boost_tail sg13_lv_pmos w=1u l=1u ; source-gate near 0.6 V at ss_cold
XMboost_in boost fold_a boost_tail boost_tail sg13_lv_pmos w=1u l=1u ; source-gate near 0.6 V at ss_cold
XMboost_diode boost_mirror boost_mirror vss vss sg13_lv_nmos w=1u l=2u
XMboost_load boost boost_mirror vss vss sg13_lv_nmos w=1u l=2u
XMboost_hold vss boost vss vss sg13_lv_nmos w=6u l=6u ; gate capacitance holds the cascode gate above the booster's bandwidth

* low-voltage cascode mirror
XMmir_b mir_b mirror vdd vdd sg13_lv_pmos w=80u l=2u ng=16 ; 60 uA at gm/id near 10
XMmir_a mir_a mirror vdd vdd sg13_lv_pmos w=80u l=2u ng=16 ; 60 uA at gm/id near 10
XMmc_b mirror vcp mir_b vdd sg13_lv_pmos w=158.4u l=0.3u ng=36 ; wide for a low vdsat, so the mirror fits at ff_hot
XMmc_a gp vcp mir_a vdd sg13_lv_pmos w=158.4u l=0.3u ng=36 ; wide for a low vdsat, so the mirror fits at ff_hot
Xwire_gp gp vss cparasitic c=20f
.ends clasp_fold
