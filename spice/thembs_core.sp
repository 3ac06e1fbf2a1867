* THEMBS core: MOSCAP array, 1/8 replica and reference pair
.subckt thembs_core rf replica ref0 ref1 gate_base gate_trim0 gate_trim1 gate_trim2 gate_trim3 gate_trim4
+ rep_base rep_trim0 rep_trim1 rep_trim2 rep_trim3 rep_trim4 vss

* Every group is kit devices with m copies of the unit (w=0.465u l=0.28u ng=1), drawn as the
* kit's plain nmos cell and so simulated with the plain model, never rfmode=1. The kit's RF
* cell has no source and drain contacts below 0.3 um a finger, and its rings put 0.5 to
* 1.2 fF of wiring on each gate, too much for the unit's ratio (design notes).
* The kit draws dW and dL once per instance and does not scale them with m, so the base
* group and its replica are split into eight instances each to keep their mismatch near
* the physical one (design notes). The unit is 0.735 / 1.835 fF at tt and its slice 4.4
* times Cm0, for c1/c0 = 1.89 with the gate wire estimate. A longer channel raises the
* ratio but also the capacitance just above vss at fast, where the state-0 replica gate
* rides the oscillator.
* The schematic carries no wiring. Benches on the drawn core use its extracted netlist.

* array MOSCAPs, 8 units per replica unit
* base, toggles, 290 fF swing
xmos_base_0 vss gate_base vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=63 as=0.158p ad=0.158p ps=1.61u pd=1.61u
xmos_base_1 vss gate_base vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=63 as=0.158p ad=0.158p ps=1.61u pd=1.61u
xmos_base_2 vss gate_base vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=63 as=0.158p ad=0.158p ps=1.61u pd=1.61u
xmos_base_3 vss gate_base vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=63 as=0.158p ad=0.158p ps=1.61u pd=1.61u
xmos_base_4 vss gate_base vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=63 as=0.158p ad=0.158p ps=1.61u pd=1.61u
xmos_base_5 vss gate_base vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=63 as=0.158p ad=0.158p ps=1.61u pd=1.61u
xmos_base_6 vss gate_base vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=63 as=0.158p ad=0.158p ps=1.61u pd=1.61u
xmos_base_7 vss gate_base vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=63 as=0.158p ad=0.158p ps=1.61u pd=1.61u
* trim groups
xmos_trim0 vss gate_trim0 vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=8 as=0.158p ad=0.158p ps=1.61u pd=1.61u $ 1 LSB
xmos_trim1 vss gate_trim1 vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=16 as=0.158p ad=0.158p ps=1.61u pd=1.61u $ 2 LSB
xmos_trim2 vss gate_trim2 vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=32 as=0.158p ad=0.158p ps=1.61u pd=1.61u $ 4 LSB
xmos_trim3 vss gate_trim3 vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=64 as=0.158p ad=0.158p ps=1.61u pd=1.61u $ 8 LSB
xmos_trim4 vss gate_trim4 vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=128 as=0.158p ad=0.158p ps=1.61u pd=1.61u $ 16 LSB

* array slices, 3.27 fF per unit
* Each group is eight pieces, one in each array tile of the layout and each equal to the
* replica's piece, so the ratio holds in perimeter as well as area. The pieces keep each
* group's capacitance of the single slice within 0.2 %, with 0.6 to 4.6 % less area that
* the added perimeter makes up.
xslice_base_0 rf gate_base cap_cmim w=11.645u l=11.68u $ 63 units each
xslice_base_1 rf gate_base cap_cmim w=11.645u l=11.68u
xslice_base_2 rf gate_base cap_cmim w=11.645u l=11.68u
xslice_base_3 rf gate_base cap_cmim w=11.645u l=11.68u
xslice_base_4 rf gate_base cap_cmim w=11.645u l=11.68u
xslice_base_5 rf gate_base cap_cmim w=11.645u l=11.68u
xslice_base_6 rf gate_base cap_cmim w=11.645u l=11.68u
xslice_base_7 rf gate_base cap_cmim w=11.645u l=11.68u
xslice_trim0_0 rf gate_trim0 cap_cmim w=1.42u l=1.425u $ 1 unit each
xslice_trim0_1 rf gate_trim0 cap_cmim w=1.42u l=1.425u
xslice_trim0_2 rf gate_trim0 cap_cmim w=1.42u l=1.425u
xslice_trim0_3 rf gate_trim0 cap_cmim w=1.42u l=1.425u
xslice_trim0_4 rf gate_trim0 cap_cmim w=1.42u l=1.425u
xslice_trim0_5 rf gate_trim0 cap_cmim w=1.42u l=1.425u
xslice_trim0_6 rf gate_trim0 cap_cmim w=1.42u l=1.425u
xslice_trim0_7 rf gate_trim0 cap_cmim w=1.42u l=1.425u
xslice_trim1_0 rf gate_trim1 cap_cmim w=2.02u l=2.05u $ 2 units each
xslice_trim1_1 rf gate_trim1 cap_cmim w=2.02u l=2.05u
xslice_trim1_2 rf gate_trim1 cap_cmim w=2.02u l=2.05u
xslice_trim1_3 rf gate_trim1 cap_cmim w=2.02u l=2.05u
xslice_trim1_4 rf gate_trim1 cap_cmim w=2.02u l=2.05u
xslice_trim1_5 rf gate_trim1 cap_cmim w=2.02u l=2.05u
xslice_trim1_6 rf gate_trim1 cap_cmim w=2.02u l=2.05u
xslice_trim1_7 rf gate_trim1 cap_cmim w=2.02u l=2.05u
xslice_trim2_0 rf gate_trim2 cap_cmim w=2.885u l=2.915u $ 4 units each
xslice_trim2_1 rf gate_trim2 cap_cmim w=2.885u l=2.915u
xslice_trim2_2 rf gate_trim2 cap_cmim w=2.885u l=2.915u
xslice_trim2_3 rf gate_trim2 cap_cmim w=2.885u l=2.915u
xslice_trim2_4 rf gate_trim2 cap_cmim w=2.885u l=2.915u
xslice_trim2_5 rf gate_trim2 cap_cmim w=2.885u l=2.915u
xslice_trim2_6 rf gate_trim2 cap_cmim w=2.885u l=2.915u
xslice_trim2_7 rf gate_trim2 cap_cmim w=2.885u l=2.915u
xslice_trim3_0 rf gate_trim3 cap_cmim w=4.105u l=4.14u $ 8 units each
xslice_trim3_1 rf gate_trim3 cap_cmim w=4.105u l=4.14u
xslice_trim3_2 rf gate_trim3 cap_cmim w=4.105u l=4.14u
xslice_trim3_3 rf gate_trim3 cap_cmim w=4.105u l=4.14u
xslice_trim3_4 rf gate_trim3 cap_cmim w=4.105u l=4.14u
xslice_trim3_5 rf gate_trim3 cap_cmim w=4.105u l=4.14u
xslice_trim3_6 rf gate_trim3 cap_cmim w=4.105u l=4.14u
xslice_trim3_7 rf gate_trim3 cap_cmim w=4.105u l=4.14u
xslice_trim4_0 rf gate_trim4 cap_cmim w=5.835u l=5.87u $ 16 units each
xslice_trim4_1 rf gate_trim4 cap_cmim w=5.835u l=5.87u
xslice_trim4_2 rf gate_trim4 cap_cmim w=5.835u l=5.87u
xslice_trim4_3 rf gate_trim4 cap_cmim w=5.835u l=5.87u
xslice_trim4_4 rf gate_trim4 cap_cmim w=5.835u l=5.87u
xslice_trim4_5 rf gate_trim4 cap_cmim w=5.835u l=5.87u
xslice_trim4_6 rf gate_trim4 cap_cmim w=5.835u l=5.87u
xslice_trim4_7 rf gate_trim4 cap_cmim w=5.835u l=5.87u

* replica MOSCAPs, one eighth of each group
* replica base, 63 units
xmos_rep_base_0 vss rep_base vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=8 as=0.158p ad=0.158p ps=1.61u pd=1.61u
xmos_rep_base_1 vss rep_base vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=8 as=0.158p ad=0.158p ps=1.61u pd=1.61u
xmos_rep_base_2 vss rep_base vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=8 as=0.158p ad=0.158p ps=1.61u pd=1.61u
xmos_rep_base_3 vss rep_base vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=8 as=0.158p ad=0.158p ps=1.61u pd=1.61u
xmos_rep_base_4 vss rep_base vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=8 as=0.158p ad=0.158p ps=1.61u pd=1.61u
xmos_rep_base_5 vss rep_base vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=8 as=0.158p ad=0.158p ps=1.61u pd=1.61u
xmos_rep_base_6 vss rep_base vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=8 as=0.158p ad=0.158p ps=1.61u pd=1.61u
xmos_rep_base_7 vss rep_base vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=7 as=0.158p ad=0.158p ps=1.61u pd=1.61u
* replica trim groups
xmos_rep_trim0 vss rep_trim0 vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=1 as=0.158p ad=0.158p ps=1.61u pd=1.61u $ 1 unit
xmos_rep_trim1 vss rep_trim1 vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=2 as=0.158p ad=0.158p ps=1.61u pd=1.61u $ 2 units
xmos_rep_trim2 vss rep_trim2 vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=4 as=0.158p ad=0.158p ps=1.61u pd=1.61u $ 4 units
xmos_rep_trim3 vss rep_trim3 vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=8 as=0.158p ad=0.158p ps=1.61u pd=1.61u $ 8 units
xmos_rep_trim4 vss rep_trim4 vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=16 as=0.158p ad=0.158p ps=1.61u pd=1.61u $ 16 units

* replica slices
xslice_rep_base replica rep_base cap_cmim w=11.645u l=11.68u $ 63 units
xslice_rep_trim0 replica rep_trim0 cap_cmim w=1.42u l=1.425u $ 1 unit
xslice_rep_trim1 replica rep_trim1 cap_cmim w=2.02u l=2.05u $ 2 units
xslice_rep_trim2 replica rep_trim2 cap_cmim w=2.885u l=2.915u $ 4 units
xslice_rep_trim3 replica rep_trim3 cap_cmim w=4.105u l=4.14u $ 8 units
xslice_rep_trim4 replica rep_trim4 cap_cmim w=5.835u l=5.87u $ 16 units

* references: the replica at the code that centres the array, plus half an LSB, so the
* search rounds. With its drivers the array is centred at code 16.0 at tt (replica_timed's
* .ac over codes 4 to 24), and the pair is sized to the replica's periods there. The replica's drivers do not scale
* their output capacitance to one eighth, so this holds at tt and moves with the corner.
* Each is two halves on either side of the replica, in common centroid with it.
xcref0_0 ref0 vss cap_cmim w=4.875u l=4.875u $ 72.86 fF with its twin
xcref0_1 ref0 vss cap_cmim w=4.875u l=4.875u
xcref1_0 ref1 vss cap_cmim w=5.965u l=5.965u $ 108.65 fF with its twin
xcref1_1 ref1 vss cap_cmim w=5.965u l=5.965u

.ends thembs_core
