.subckt clasp_fold vdd vss inp inn gp fold_a fold_b vbn vcn vbp vcp

* tail
XMtail tail vbp vdd vdd sg13_lv_pmos w=4u l=2u m=9 ; 18 uA, nine units of the bias diode

* input pair, n-well tied to the tail
XMina fold_a inp tail tail sg13_lv_pmos w=24u l=0.5u ng=6 ; gm/id near 19 at 9 uA, 12 um2 for matching
XMinb fold_b inn tail tail sg13_lv_pmos w=24u l=0.5u ng=6 ; gm/id near 19 at 9 uA, 12 um2 for matching

* folding sinks
XMsink_a fold_a vbn vss vss sg13_lv_nmos w=6u l=3u m=7 ; 70 uA in seven units, long for matching
XMsink_b fold_b vbn vss vss sg13_lv_nmos w=6u l=3u m=7 ; 70 uA in seven units, long for matching

* folded cascodes
XMcasc_a gp boost fold_a vss sg13_lv_nmos w=4u l=0.3u m=10 ; 60 uA near weak inversion for a high gms
XMcasc_b mirror vcn fold_b vss sg13_lv_nmos w=4u l=0.3u m=10 ; 60 uA near weak inversion for a high gms

* fold_a booster, holds fold_a at fold_b
* The regulated cascode raises the resistance below gp by the booster gain, for the dc loop
* gain. Pmos followers lift both folding nodes to an nmos pair, so that the booster output
* reaches the cascode gate at ss_cold, 1.08 V.
XMshift_src_a shift_a vbp vdd vdd sg13_lv_pmos w=4u l=2u ; 2 uA, one tail unit
XMshift_src_b shift_b vbp vdd vdd sg13_lv_pmos w=4u l=2u ; 2 uA, one tail unit
XMshift_a vss fold_a shift_a shift_a sg13_lv_pmos w=16u l=0.5u ; deep weak inversion, about 0.4 V up at ss_cold
XMshift_b vss fold_b shift_b shift_b sg13_lv_pmos w=16u l=0.5u ; deep weak inversion, about 0.4 V up at ss_cold
XMboost_tail boost_tail vbn vss vss sg13_lv_nmos w=2.4u l=3u ; 4 uA, 0.4 of a sink unit
XMboost_in boost shift_a boost_tail vss sg13_lv_nmos w=8u l=2u ; weak inversion and long, gm over gds near 250, so that the diode side moving with vdd leaves little error
XMboost_ref boost_mirror shift_b boost_tail vss sg13_lv_nmos w=8u l=2u ; weak inversion and long, gm over gds near 250, so that the diode side moving with vdd leaves little error
XMboost_diode boost_mirror boost_mirror vdd vdd sg13_lv_pmos w=2u l=1u
XMboost_load boost boost_mirror vdd vdd sg13_lv_pmos w=2u l=1u
XMboost_cap vss boost vss vss sg13_lv_nmos w=6u l=6u ; gate capacitance holds the cascode gate above the booster's bandwidth

* low-voltage cascode mirror
XMmir_b mir_b mirror vdd vdd sg13_lv_pmos w=80u l=2u ng=16 ; 60 uA at gm/id near 10
XMmir_a mir_a mirror vdd vdd sg13_lv_pmos w=80u l=2u ng=16 ; 60 uA at gm/id near 10
XMmc_b mirror vcp mir_b vdd sg13_lv_pmos w=158.4u l=0.3u ng=36 ; wide for a low vdsat, so the mirror fits at ff_hot
XMmc_a gp vcp mir_a vdd sg13_lv_pmos w=158.4u l=0.3u ng=36 ; wide for a low vdsat, so the mirror fits at ff_hot
.ends clasp_fold
