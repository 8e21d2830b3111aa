.subckt clasp_bias vdd vss ibias vbn vcn vbp vcp irep itrim vsw itrim_n

* reference stack
* The nmos cascode gates take ibias, one cascode vgs above the reference gate, so every
* cascoded sink sits at the reference's own drain voltage and the network starts on ibias alone.
XMref_casc ibias ibias ref vss sg13_lv_nmos w=2u l=0.5u m=7 ; seven cascode units, low vdsat for the headroom under vbp at ss_cold
XMref ref ref vss vss sg13_lv_nmos w=3u l=6u m=7 ; seven units of 1.43 uA, density chosen so that the sinks keep 50 mV at ss_cold and ff_hot

* tail bias
XMbp_sink bp_x ref vss vss sg13_lv_nmos w=3u l=6u m=7 ; 10 uA, seven reference units
XMbp_casc vbp ibias bp_x vss sg13_lv_nmos w=2u l=0.5u m=7 ; as the reference cascode
XMbp_diode vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u m=5 ; five tail units at 10 uA

* cascode gate, a dense diode of the cascodes' length
* Its vgs exceeds the folding reference's by about the sinks' vdsat plus 50 mV, and it follows that
* vdsat across process and temperature with no resistor corner in it. It takes three units at 30 uA,
* because one unit at 10 uA doubles the mismatch spread of the folding nodes.
XMcn_src vcn vbp vdd vdd sg13_lv_pmos w=4u l=2u m=15 ; 30 uA, fifteen tail units, no room for a cascode at ss_cold
XMcn_diode vcn vcn vss vss sg13_lv_nmos w=0.32u l=0.32u m=3 ; 23 times the cascodes' density, folding nodes 277 to 295 mV at ff and 105 C

* folding sink gate
XMbn_src bn_x vbp vdd vdd sg13_lv_pmos w=4u l=2u m=5 ; 10 uA, five tail units
XMbn_casc vbn vcp bn_x vdd sg13_lv_pmos w=26.4u l=0.3u ng=6 m=3 ; wide, so bn_x sits 0.25 to 0.32 V below vdd under the dense vcp diode
XMbn vbn vbn vss vss sg13_lv_nmos w=6u l=3u ; one folding-sink unit

* mirror cascode gate, a dense diode of the mirror cascodes' length
* Its vsg less the mirror cascodes' sets the fold mirror's drop, which follows the mirror's vdsat.
* The diode is sized to give the mirror 50 mV at ss and 105 C. At ff and 105 C the mirror and its
* cascode cannot both keep 50 mV, and the cascode takes the shortfall.
XMcp_diode vcp vcp vdd vdd sg13_lv_pmos w=0.84u l=0.3u ; 32 times the mirror cascodes' density
XMcp_sink vcp ref vss vss sg13_lv_nmos w=3u l=6u m=7 ; 10 uA, seven reference units, no room for a cascode under vcp

* replica current, sunk from the core's replica diode
XMrep_sink rep_x ref vss vss sg13_lv_nmos w=3u l=6u m=7 ; 10 uA, seven reference units
XMrep_casc irep ibias rep_x vss sg13_lv_nmos w=2u l=0.5u m=7 ; as the reference cascode

* trim reference
XMtr_sink tr_x ref vss vss sg13_lv_nmos w=3u l=6u m=2 ; 2.86 uA in two reference units, a 0.5 mV step with gm1 near 178 uS
XMtr_casc itrim ibias tr_x vss sg13_lv_nmos w=2u l=0.5u m=2 ; two cascode units

* nmos pair's trim reference, the same again for the second dac
XMtrn_sink trn_x ref vss vss sg13_lv_nmos w=3u l=6u m=2 ; as the pmos pair's
XMtrn_casc itrim_n ibias trn_x vss sg13_lv_nmos w=2u l=0.5u m=2 ; as the pmos pair's

* hand-over reference
* vsw is three eighths of vdd, so the hand-over sits near 0.4 V at 1.08 V, where the tail has the
* least room, and near 0.5 V at 1.32 V. Eight equal rhigh units keep the ratio through every corner.
XRsw_1 vdd sw_1 vss rhigh w=0.5u l=11u ; 30 kOhm units, 5 uA from vdd
XRsw_2 sw_1 sw_2 vss rhigh w=0.5u l=11u
XRsw_3 sw_2 sw_3 vss rhigh w=0.5u l=11u
XRsw_4 sw_3 sw_4 vss rhigh w=0.5u l=11u
XRsw_5 sw_4 vsw vss rhigh w=0.5u l=11u
XRsw_6 vsw sw_6 vss rhigh w=0.5u l=11u
XRsw_7 sw_6 sw_7 vss rhigh w=0.5u l=11u
XRsw_8 sw_7 vss vss rhigh w=0.5u l=11u
XMsw_hold vss vsw vss vss sg13_lv_nmos w=6u l=6u ; filters the divider above a few MHz

* estimated wire loads, about 100 um of bias line to the core and the dac
Xwire_vbp vbp vss cparasitic c=20f
Xwire_vbn vbn vss cparasitic c=20f
Xwire_vcn vcn vss cparasitic c=20f
Xwire_vcp vcp vss cparasitic c=20f
Xwire_irep irep vss cparasitic c=20f
Xwire_itrim itrim vss cparasitic c=20f
Xwire_itrim_n itrim_n vss cparasitic c=20f
Xwire_ibias ibias vss cparasitic c=20f
Xwire_vsw vsw vss cparasitic c=20f
.ends clasp_bias
