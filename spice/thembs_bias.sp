* THEMBS bias: mirrors of the bench reference current
.subckt thembs_bias iref osc_en iosc pbias nlow nlow_replica phold_replica fault_b vdd vss

* reference diode, 1 uA in; its gate is nbias for the drivers
xdiode iref iref vss vss sg13_lv_nmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ moderate inversion, edge mirrors flat over corners

* pbias diode at a quarter of iref to keep static power low
xnquarter pbias iref vss vss sg13_lv_nmos w=0.15u l=3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.17 to 0.33 uA over corners
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same shape as the drivers' trickle

* low-side hold bias, shared by every driver
xnhold_bias nlow pbias vdd vdd sg13_lv_pmos w=0.15u l=12u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 20 nA from pbias
xnhold_diode nlow nlow vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches the drivers' hold devices
xnhold_filter vss nlow vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 60 fF against the drivers' coupling

* replica hold biases, weak inversion
* The high-side diode is eight devices so that one device of 16 um on phold_replica carries
* about 0.6 nA, the hold of a one-unit replica group.
xphold_source phold_replica nlow vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ copy of nlow, 27 nA
xphold_diode phold_replica phold_replica vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 3.4 nA a device
xnlow_replica_source nlow_replica phold_replica vdd vdd sg13_lv_pmos w=0.15u l=16u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.7 nA
xnlow_replica_diode nlow_replica nlow_replica vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches the replica's hold devices
xnlow_replica_filter vss nlow_replica vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 60 fF against the drivers' coupling

* oscillator current, 1 uA sunk while enabled
xnosc switched iref vss vss sg13_lv_nmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ copy of the diode
xnenable iosc osc_en switched vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop
* fallback reference, on only while cal_fault is high
* With iref open the logic raises cal_fault and hands the array to fm0, but every driver
* current mirrors iref, so this source then stands in for the bench current.
xfallback fallback vss vdd vdd sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 1 uA into the diode
xfallback_switch iref fault_b fallback vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, drain on iref
.ends thembs_bias
