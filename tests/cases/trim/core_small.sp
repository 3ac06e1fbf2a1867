* small core in the form of thembs_core, for the trim bench's tests
.subckt thembs_core rf replica ref0 ref1 gate_base gate_trim0
+ rep_base vss
xmos_base_0 vss gate_base vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=63
xmos_trim0 vss gate_trim0 vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=8 $ 1 LSB
xslice_base_0 rf gate_base cap_cmim w=11.645u l=11.68u
xslice_trim0_0 rf gate_trim0 cap_cmim w=1.42u l=1.425u
xmos_rep_base_0 vss rep_base vss vss sg13_lv_nmos w=0.465u l=0.28u ng=1 m=8
xslice_rep_base replica rep_base cap_cmim w=11.645u l=11.68u
xcref0_0 ref0 vss cap_cmim w=4.875u l=4.875u
.ends thembs_core
