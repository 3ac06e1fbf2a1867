* THEMBS edge timer: late follows in after about 150 ns
.subckt thembs_edge_timer in late iref pbias vdd vss
* edge timer, 0.25 uA into 50 fF
xntimer1 ramp in tn1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xptimer1 ramp in tp1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xntail1 tn1 iref vss vss sg13_lv_nmos w=0.15u l=3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ a quarter of iref
xptail1 tp1 pbias vdd vdd sg13_lv_pmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ copy of the pbias diode
xcramp ramp vss cap_cmim w=5.8u l=5.8u $ 50 fF, window 125 to 185 ns

* starved sense stage
* It watches the slow ramp, so its tails limit the crowbar current to the trickle level.
xntimer2 sense ramp tn2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xptimer2 sense ramp tp2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xntail2 tn2 iref vss vss sg13_lv_nmos w=0.15u l=3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ a quarter of iref
xptail2 tp2 pbias vdd vdd sg13_lv_pmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ copy of the pbias diode

* timer output buffer
xntimer3 lateb sense vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xptimer3 lateb sense vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xntimer4 late lateb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the window switches
xptimer4 late lateb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives the window switches
.ends thembs_edge_timer
