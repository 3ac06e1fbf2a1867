* THEMBS core: MOSCAP array, 1/8 replica and reference pair
.subckt thembs_core rf replica ref0 ref1 gate_base gate_trim0 gate_trim1 gate_trim2 gate_trim3 gate_trim4
+ rep_base rep_trim0 rep_trim1 rep_trim2 rep_trim3 rep_trim4 vss

* Every group is kit devices with m copies of the unit (w=0.15u l=0.2u ng=1, rfmode=1).
* We use m rather than W and ng because the RF model puts 40 ohm of gate resistance and
* 0.002/w_finger ohm of bulk resistance on each device whatever its ng; m divides both.
* The kit draws dW and dL once per instance and does not scale them with m, so the base
* group and its replica are split into eight instances each to keep their mismatch near
* the physical one (design notes). Units are short (l=0.2u) to keep the depletion loss
* low, so Cm1/Cm0 is only 2.5 and the slice is 4.4 times Cm0 for c1/c0 = 1.9.
* The schematic carries no wiring. Benches on the drawn core use its extracted netlist.

* array MOSCAPs, 8 units per replica unit
* base, toggles, 290 fF swing
xmos_base_0 vss gate_base vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=63 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmos_base_1 vss gate_base vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=63 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmos_base_2 vss gate_base vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=63 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmos_base_3 vss gate_base vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=63 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmos_base_4 vss gate_base vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=63 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmos_base_5 vss gate_base vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=63 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmos_base_6 vss gate_base vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=63 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmos_base_7 vss gate_base vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=63 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* trim groups
xmos_trim0 vss gate_trim0 vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=8 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 1 LSB
xmos_trim1 vss gate_trim1 vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=16 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 2 LSB
xmos_trim2 vss gate_trim2 vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=32 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 4 LSB
xmos_trim3 vss gate_trim3 vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=64 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 8 LSB
xmos_trim4 vss gate_trim4 vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=128 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 16 LSB

* array slices, 3.477 fF per unit
* Each group is eight pieces, one in each array tile of the layout and each equal to the
* replica's piece, so the ratio holds in perimeter as well as area. The pieces keep each
* group's capacitance of the single slice within 0.1 %, with 0.6 to 4.4 % less area that
* the added perimeter makes up.
xslice_base_0 rf gate_base cap_cmim w=12.03u l=12.03u $ 63 units each
xslice_base_1 rf gate_base cap_cmim w=12.03u l=12.03u
xslice_base_2 rf gate_base cap_cmim w=12.03u l=12.03u
xslice_base_3 rf gate_base cap_cmim w=12.03u l=12.03u
xslice_base_4 rf gate_base cap_cmim w=12.03u l=12.03u
xslice_base_5 rf gate_base cap_cmim w=12.03u l=12.03u
xslice_base_6 rf gate_base cap_cmim w=12.03u l=12.03u
xslice_base_7 rf gate_base cap_cmim w=12.03u l=12.03u
xslice_trim0_0 rf gate_trim0 cap_cmim w=1.47u l=1.47u $ 1 unit each
xslice_trim0_1 rf gate_trim0 cap_cmim w=1.47u l=1.47u
xslice_trim0_2 rf gate_trim0 cap_cmim w=1.47u l=1.47u
xslice_trim0_3 rf gate_trim0 cap_cmim w=1.47u l=1.47u
xslice_trim0_4 rf gate_trim0 cap_cmim w=1.47u l=1.47u
xslice_trim0_5 rf gate_trim0 cap_cmim w=1.47u l=1.47u
xslice_trim0_6 rf gate_trim0 cap_cmim w=1.47u l=1.47u
xslice_trim0_7 rf gate_trim0 cap_cmim w=1.47u l=1.47u
xslice_trim1_0 rf gate_trim1 cap_cmim w=2.1u l=2.1u $ 2 units each
xslice_trim1_1 rf gate_trim1 cap_cmim w=2.1u l=2.1u
xslice_trim1_2 rf gate_trim1 cap_cmim w=2.1u l=2.1u
xslice_trim1_3 rf gate_trim1 cap_cmim w=2.1u l=2.1u
xslice_trim1_4 rf gate_trim1 cap_cmim w=2.1u l=2.1u
xslice_trim1_5 rf gate_trim1 cap_cmim w=2.1u l=2.1u
xslice_trim1_6 rf gate_trim1 cap_cmim w=2.1u l=2.1u
xslice_trim1_7 rf gate_trim1 cap_cmim w=2.1u l=2.1u
xslice_trim2_0 rf gate_trim2 cap_cmim w=2.975u l=3.01u $ 4 units each
xslice_trim2_1 rf gate_trim2 cap_cmim w=2.975u l=3.01u
xslice_trim2_2 rf gate_trim2 cap_cmim w=2.975u l=3.01u
xslice_trim2_3 rf gate_trim2 cap_cmim w=2.975u l=3.01u
xslice_trim2_4 rf gate_trim2 cap_cmim w=2.975u l=3.01u
xslice_trim2_5 rf gate_trim2 cap_cmim w=2.975u l=3.01u
xslice_trim2_6 rf gate_trim2 cap_cmim w=2.975u l=3.01u
xslice_trim2_7 rf gate_trim2 cap_cmim w=2.975u l=3.01u
xslice_trim3_0 rf gate_trim3 cap_cmim w=4.25u l=4.255u $ 8 units each
xslice_trim3_1 rf gate_trim3 cap_cmim w=4.25u l=4.255u
xslice_trim3_2 rf gate_trim3 cap_cmim w=4.25u l=4.255u
xslice_trim3_3 rf gate_trim3 cap_cmim w=4.25u l=4.255u
xslice_trim3_4 rf gate_trim3 cap_cmim w=4.25u l=4.255u
xslice_trim3_5 rf gate_trim3 cap_cmim w=4.25u l=4.255u
xslice_trim3_6 rf gate_trim3 cap_cmim w=4.25u l=4.255u
xslice_trim3_7 rf gate_trim3 cap_cmim w=4.25u l=4.255u
xslice_trim4_0 rf gate_trim4 cap_cmim w=6.02u l=6.055u $ 16 units each
xslice_trim4_1 rf gate_trim4 cap_cmim w=6.02u l=6.055u
xslice_trim4_2 rf gate_trim4 cap_cmim w=6.02u l=6.055u
xslice_trim4_3 rf gate_trim4 cap_cmim w=6.02u l=6.055u
xslice_trim4_4 rf gate_trim4 cap_cmim w=6.02u l=6.055u
xslice_trim4_5 rf gate_trim4 cap_cmim w=6.02u l=6.055u
xslice_trim4_6 rf gate_trim4 cap_cmim w=6.02u l=6.055u
xslice_trim4_7 rf gate_trim4 cap_cmim w=6.02u l=6.055u

* replica MOSCAPs, one eighth of each group
* replica base, 63 units
xmos_rep_base_0 vss rep_base vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=8 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmos_rep_base_1 vss rep_base vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=8 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmos_rep_base_2 vss rep_base vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=8 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmos_rep_base_3 vss rep_base vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=8 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmos_rep_base_4 vss rep_base vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=8 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmos_rep_base_5 vss rep_base vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=8 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmos_rep_base_6 vss rep_base vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=8 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmos_rep_base_7 vss rep_base vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=7 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* replica trim groups
xmos_rep_trim0 vss rep_trim0 vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=1 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 1 unit
xmos_rep_trim1 vss rep_trim1 vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=2 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 2 units
xmos_rep_trim2 vss rep_trim2 vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=4 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 4 units
xmos_rep_trim3 vss rep_trim3 vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=8 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 8 units
xmos_rep_trim4 vss rep_trim4 vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=16 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 16 units

* replica slices
xslice_rep_base replica rep_base cap_cmim w=12.03u l=12.03u $ 63 units
xslice_rep_trim0 replica rep_trim0 cap_cmim w=1.47u l=1.47u $ 1 unit
xslice_rep_trim1 replica rep_trim1 cap_cmim w=2.1u l=2.1u $ 2 units
xslice_rep_trim2 replica rep_trim2 cap_cmim w=2.975u l=3.01u $ 4 units
xslice_rep_trim3 replica rep_trim3 cap_cmim w=4.25u l=4.255u $ 8 units
xslice_rep_trim4 replica rep_trim4 cap_cmim w=6.02u l=6.055u $ 16 units

* references: the replica at the code that centres the array, plus half an LSB, so the
* search rounds. The array's drivers move the array's mean by about +4.5 ohm, so at tt the
* array is centred at code 13.4 (the calibrated bench's .ac deck swept over codes), and
* the pair is sized to the replica's periods there. The replica's drivers do not scale
* their output capacitance to one eighth, so this holds at tt and moves with the corner.
* Each is two halves on either side of the replica, in common centroid with it.
xcref0_0 ref0 vss cap_cmim w=4.875u l=4.875u $ 72.86 fF with its twin
xcref0_1 ref0 vss cap_cmim w=4.875u l=4.875u
xcref1_0 ref1 vss cap_cmim w=5.965u l=5.965u $ 108.65 fF with its twin
xcref1_1 ref1 vss cap_cmim w=5.965u l=5.965u

.ends thembs_core
