.subckt clasp_trim vdd vss itrim fold_a fold_b trim c0 c1 c2 c3 c4 c5 steer dump

* reference diode
XMR itrim itrim vdd vdd sg13_lv_pmos w=0.8u l=24u m=64 ; 64 units, sets the unit at itrim/64

* complements
XPI0 c0_n c0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum, loads two gates
XNI0 c0_n c0 vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum
XPI1 c1_n c1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum, loads two gates
XNI1 c1_n c1 vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum
XPI2 c2_n c2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum, loads two gates
XNI2 c2_n c2 vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum
XPI3 c3_n c3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum, loads two gates
XNI3 c3_n c3 vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum
XPI4 c4_n c4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum, loads two gates
XNI4 c4_n c4 vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum
XPI5 c5_n c5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum, loads two gates
XNI5 c5_n c5 vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum
XPIT trim_n trim vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum, loads two gates
XNIT trim_n trim vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum

* unit groups
XU0 d0 itrim vdd vdd sg13_lv_pmos w=0.8u l=24u m=1 ; unit, 19 um2 so that the major carry stays within half a step
XU1 d1 itrim vdd vdd sg13_lv_pmos w=0.8u l=24u m=2 ; two units
XU2 d2 itrim vdd vdd sg13_lv_pmos w=0.8u l=24u m=4 ; four units
XU3 d3 itrim vdd vdd sg13_lv_pmos w=0.8u l=24u m=8 ; eight units
XU4 d4 itrim vdd vdd sg13_lv_pmos w=0.8u l=24u m=16 ; sixteen units
XU5 d5 itrim vdd vdd sg13_lv_pmos w=0.8u l=24u m=32 ; thirty-two units
XUT dt itrim vdd vdd sg13_lv_pmos w=0.8u l=24u m=1 ; trim-only unit

* steering switches
XSA0 sum_a c0_n d0 vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum, drop under 1 mv
XSB0 sum_b c0 d0 vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum
XSA1 sum_a c1_n d1 vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum
XSB1 sum_b c1 d1 vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum
XSA2 sum_a c2_n d2 vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum
XSB2 sum_b c2 d2 vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum
XSA3 sum_a c3_n d3 vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum
XSB3 sum_b c3 d3 vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum
XSA4 sum_a c4_n d4 vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum
XSB4 sum_b c4 d4 vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum

* group 32 goes to side a while c5 is low, because the code is two's complement
XSA5 sum_a c5 d5 vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum, drop under 20 mv at 1.2 ua
XSB5 sum_b c5_n d5 vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum, drop under 20 mv at 1.2 ua

* the trim-only unit is dumped to vss rather than switched off, so its source stays in saturation
XSTB sum_b trim_n dt vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum
XSTD vss trim dt vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum

* share steering
* Each side reaches its folding node through a pair that copies the input stage's split, so the
* correction fades as its own input pair hands over. The pass gate takes the level that gives this
* dac's pair its current (thr for the pmos pair, vsw for the nmos pair), the dump gate the other.
* Wells sit on the sources, as the input pair's well sits on its tail, and the length is the pair's,
* so both splits follow the same weak-inversion slope.
XPASS_A fold_a steer sum_a sum_a sg13_lv_pmos w=8u l=0.5u ng=2 ; 1.4 uA at code 0, weak inversion like the input pair
XDUMP_A vss dump sum_a sum_a sg13_lv_pmos w=8u l=0.5u ng=2 ; as XPASS_A
XPASS_B fold_b steer sum_b sum_b sg13_lv_pmos w=8u l=0.5u ng=2 ; as XPASS_A
XDUMP_B vss dump sum_b sum_b sg13_lv_pmos w=8u l=0.5u ng=2 ; as XPASS_A

* estimated wire loads
Xwire_sum_a sum_a vss cparasitic c=10f ; joins 32 switch drains
Xwire_sum_b sum_b vss cparasitic c=10f ; joins 33 switch drains
Xwire_fold_a fold_a vss cparasitic c=10f ; about 50 um to the core
Xwire_fold_b fold_b vss cparasitic c=10f ; about 50 um to the core
Xwire_c0 c0 vss cparasitic c=5f
Xwire_c1 c1 vss cparasitic c=5f
Xwire_c2 c2 vss cparasitic c=5f
Xwire_c3 c3 vss cparasitic c=5f
Xwire_c4 c4 vss cparasitic c=5f
Xwire_c5 c5 vss cparasitic c=5f
Xwire_trim trim vss cparasitic c=5f

.ends
