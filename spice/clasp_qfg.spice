.subckt clasp_qfg vdd vss gp gn irep line vbp vbn

* replica, drain held at the line level
XMrep rep_drain rep_gate vss vss sg13_lv_nmos w=3u l=0.2u ; 1:15 of the output nmos

* replica current, mirrored from the sink on irep
* A local diode takes the bias sink, so the line's swing on rep_drain reaches only this low-impedance
* gate and never vbp. A cascode from vcp has no room above about 0.65 V at 1.08 V.
XMrep_diode irep irep vdd vdd sg13_lv_pmos w=8.8u l=0.5u ng=2 ; 10 uA, keeps 50 mV across the source at 0.8 V and ss_cold
XMrep_source rep_drain irep vdd vdd sg13_lv_pmos w=8.8u l=0.5u ng=2 ; 1:1

* replica drain amplifier
* Two pairs compare the replica drain with the line, and their output currents reach rep_gate
* with the same sign, so whichever pair has room holds the loop. The pmos pair keeps its tail up
* to about 0.45 V at ss_cold, the nmos pair from about 0.4 V.

* pmos pair
XMhold_tail hold_tail vbp vdd vdd sg13_lv_pmos w=4u l=2u ; 2 uA, one tail unit
XMhold_drain hold_mirror rep_drain hold_tail hold_tail sg13_lv_pmos w=3u l=2.1u ; weak inversion, 1 uA, at a low w/l so that the line input keeps 50 mV at 0.2 V and ss_hot
XMhold_line rep_gate line hold_tail hold_tail sg13_lv_pmos w=3u l=2.1u ; as Mhold_drain
XMhold_diode hold_mirror hold_mirror vss vss sg13_lv_nmos w=1u l=2u
XMhold_load rep_gate hold_mirror vss vss sg13_lv_nmos w=1u l=2u

* nmos pair, folded onto rep_gate and onto the nmos mirror's diode by two pmos mirrors
XMhold_ntail hold_ntail vbn vss vss sg13_lv_nmos w=1.2u l=3u ; 1.6 uA at tt, a fifth of a folding-sink unit
XMhold_ndrain hold_up rep_drain hold_ntail vss sg13_lv_nmos w=4u l=1u ; weak inversion
XMhold_nline hold_down line hold_ntail vss sg13_lv_nmos w=4u l=1u ; weak inversion
XMhold_up_diode hold_up hold_up vdd vdd sg13_lv_pmos w=4u l=0.5u ; low source-gate voltage, so the nmos pair keeps 50 mV at 0.8 V and ss_hot
XMhold_up rep_gate hold_up vdd vdd sg13_lv_pmos w=4u l=0.5u
XMhold_down_diode hold_down hold_down vdd vdd sg13_lv_pmos w=4u l=0.5u ; as Mhold_up_diode
XMhold_down hold_mirror hold_down vdd vdd sg13_lv_pmos w=4u l=0.5u

* drain loop compensation
* A capacitor across the replica sets the crossover at gm/Cm whatever the replica's own gain,
* which rises with the line. A capacitor from rep_gate to vss left the replica's drain pole at
* the crossover.
XCmiller rep_gate rep_drain cap_cmim w=14u l=14u ; about 0.3 pF, crossover 7 to 17 MHz, bottom plate on rep_drain

* quasi-floating gate
XRbias rep_gate gn vss rhigh w=0.5u l=170u ; 500 kOhm, Rq*Cq = 0.5 us
XCcouple gn gp cap_cmim w=25.8u l=25.8u ; 1.0 pF, bottom plate on gp
.ends clasp_qfg
